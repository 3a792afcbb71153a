use super::*;

fn path(current_ma: f64, limit_ma: f64, name: &str) -> Path {
    Path {
        cell: "lna_core".into(),
        name: name.into(),
        at: String::new(),
        part: "Metal3 1.00 um".into(),
        current_ma,
        limit_ma,
    }
}

// LIMITS

#[test]
fn line_limits_follow_section_2_15() {
    // Metal1: flat to 0.36 um, then 1 mA/um
    assert_eq!(line_limit_ma(M1, 160).unwrap(), 0.36);
    assert_eq!(line_limit_ma(M1, 360).unwrap(), 0.36);
    assert!((line_limit_ma(M1, 2000).unwrap() - 2.0).abs() < 1e-12);

    // Metal2 to Metal5: flat to 0.3 um, then 2 mA/um
    for m in [M2, M3, M4, M5] {
        assert_eq!(line_limit_ma(m, 300).unwrap(), 0.6);
        assert!((line_limit_ma(m, 6000).unwrap() - 12.0).abs() < 1e-12);
    }
    assert!((line_limit_ma(TM1, 2000).unwrap() - 30.0).abs() < 1e-12);
    assert!(line_limit_ma(V1, 1000).is_err(), "a cut layer has no line limit");
}

#[test]
fn cut_limits_follow_section_2_15() {
    assert!((cut_limit_ma(V1, 23).unwrap() - 9.2).abs() < 1e-12);
    assert!((cut_limit_ma(V4, 1).unwrap() - 0.4).abs() < 1e-12);
    assert!((cut_limit_ma(TV1, 2).unwrap() - 2.8).abs() < 1e-12);
    assert!((cut_limit_ma(CONT, 29).unwrap() - 8.7).abs() < 1e-12);
    assert!(cut_limit_ma(M3, 4).is_err(), "a metal has no cut limit");
}

#[test]
fn a_contact_bar_counts_as_the_squares_along_it() {
    // The rsil head of 10 um: a 9.86 um ContBar, (9860 - 160) / 340 + 1 = 29
    assert_eq!(contacts_in(&Rect::new(70, -280, 9930, -120)), 29);
    assert_eq!(contacts_in(&Rect::new(0, 0, 160, 160)), 1);
    assert_eq!(contacts_in(&Rect::new(0, 0, 499, 160)), 1);
    assert_eq!(contacts_in(&Rect::new(0, 0, 500, 160)), 2);
    assert_eq!(contacts_in(&Rect::new(0, 0, 100, 100)), 0);
}

// JUDGE

#[test]
fn a_path_just_past_its_limit_fails_and_one_just_inside_passes() {
    // A 1 um Metal3 wire holds 2 mA
    let limit = line_limit_ma(M3, 1000).unwrap();
    assert!(judge(&[path(limit * 0.999, limit, "inside")]).is_ok());
    let e = format!("{:#}", judge(&[path(limit * 1.001, limit, "layout.core.wire 7 (vdd)")]).unwrap_err());
    assert!(e.contains("layout.core.wire 7 (vdd)") && e.contains("1 of 1"), "{e}");

    // A stack one cut short of the current it carries
    let current = 9.0;
    let enough = cut_limit_ma(V1, 23).unwrap();
    let short = cut_limit_ma(V1, 22).unwrap();
    assert!(judge(&[path(current, enough, "head")]).is_ok());
    assert!(judge(&[path(current, short, "head")]).is_err());
}

#[test]
fn an_unread_current_never_passes() {
    assert!(judge(&[path(f64::NAN, 1.0, "nan")]).is_err());
    assert!(judge(&[path(1.0, f64::NAN, "no limit")]).is_err());
}

#[test]
fn the_table_puts_the_least_margin_first_in_either_order() {
    let a = path(1.0, 2.0, "half");
    let b = path(1.8, 2.0, "tight");
    for paths in [vec![a.clone(), b.clone()], vec![b.clone(), a.clone()]] {
        let t = table(&paths);
        let tight = t.find("tight").unwrap();
        let half = t.find("half").unwrap();
        assert!(tight < half, "{t}");
    }
}

// LATERAL CURRENT

#[test]
fn lateral_current_of_a_bar_fed_at_one_end_in_the_middle_or_at_both_ends() {
    let bar = (0, 10_000);
    // Fed over its first tenth: nine tenths flow past the feed's edge
    assert!((lateral_ma(10.0, bar, &[(0, 1000)]) - 9.0).abs() < 1e-9);
    // Fed in the middle: half each way
    assert!((lateral_ma(10.0, bar, &[(4500, 5500)]) - 4.5).abs() < 1e-9);
    // Fed at both ends: the middle stretch splits
    assert!((lateral_ma(10.0, bar, &[(0, 1000), (9000, 10_000)]) - 4.0).abs() < 1e-9);
    // The order of the spans does not matter
    assert_eq!(
        lateral_ma(10.0, bar, &[(9000, 10_000), (0, 1000)]),
        lateral_ma(10.0, bar, &[(0, 1000), (9000, 10_000)])
    );
    // Fed along its whole length, and not fed at all
    assert_eq!(lateral_ma(10.0, bar, &[(-100, 10_100)]), 0.0);
    assert_eq!(lateral_ma(-10.0, bar, &[]), 10.0);
}

#[test]
fn the_vdd_head_of_rl_by_hand() {
    // RL's vdd head at the committed size: the strap covers the head's 9.96 um,
    // so one column of Via1 at a pitch of 0.41 um gives (9960 - 2 x 50 - 190) / 410 + 1 = 24
    // cuts, 9.6 mA, against the 7.96 mA of the whole vdd net in [currents].
    let cuts = crate::tile::array::via_cuts(&Rect::new(0, 0, 260, 9960), 35, 50);
    assert_eq!(cuts.len(), 24);
    let limit = cut_limit_ma(V1, cuts.len()).unwrap();
    assert!((limit - 9.6).abs() < 1e-12);
    assert!(judge(&[path(7.9559, limit, "vdd head")]).is_ok());

    // The head before the repair: one centre cut at 7.67 mA, 19 times its limit
    let one = cut_limit_ma(V1, 1).unwrap();
    assert!((7.6676 / one - 19.2).abs() < 0.1);
    assert!(judge(&[path(7.6676, one, "vdd head")]).is_err());
}
