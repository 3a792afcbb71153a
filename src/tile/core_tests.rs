use super::*;
use crate::design::CorePlace;
use crate::tile::boundary;
use crate::tile::device::DeviceLeaf;

// FLOORPLANS

fn group(devices: &[&str]) -> CorePlace {
    CorePlace {
        devices: devices.iter().map(|d| d.to_string()).collect(),
        orient: Orient::R0,
        column: false,
        above: None,
        below: None,
        left_of: None,
        right_of: None,
        align: None,
        gap_um: None,
        shift_um: None,
    }
}

fn against(devices: &[&str], relation: &str, other: &str, align: Option<Align>) -> CorePlace {
    let mut g = group(devices);
    let other = Some(other.to_string());
    match relation {
        "above" => g.above = other,
        "below" => g.below = other,
        "left_of" => g.left_of = other,
        "right_of" => g.right_of = other,
        r => panic!("no relation {r}"),
    }
    g.align = align;
    g
}

fn netlist(names: &[&str]) -> Subckt {
    let mut s = Subckt::new("t", &[]);
    for n in names {
        s.add(n, &["a", "b"], "rsil", &[]);
    }
    s
}

fn floor(groups: Vec<CorePlace>) -> CoreLayout {
    CoreLayout { gap_um: 4.0, margin_um: 8.0, place: groups, wire: vec![] }
}

// Bodies off their own origins: XA is 10 x 6 um, XB 4 x 2 um, XC 2 x 3 um
const XA: Rect = Rect { x0: -1000, y0: -2000, x1: 9000, y1: 4000 };
const XB: Rect = Rect { x0: -500, y0: -1000, x1: 3500, y1: 1000 };
const XC: Rect = Rect { x0: 0, y0: 0, x1: 2000, y1: 3000 };

fn placed(names: &[&str], sizes: &[Rect], groups: Vec<CorePlace>) -> Result<Vec<(Orient, (i64, i64))>> {
    place(&floor(groups), &netlist(names), sizes)
}

fn place_error(names: &[&str], sizes: &[Rect], groups: Vec<CorePlace>) -> String {
    format!("{:#}", placed(names, sizes, groups).unwrap_err())
}

#[test]
fn the_first_group_lands_at_the_origin() {
    let at = placed(&["XA"], &[XA], vec![group(&["XA"])]).unwrap();
    assert_eq!(at, [(Orient::R0, (1000, 2000))]);
}

#[test]
fn each_relation_and_align_places_the_group_as_calculated() {
    use Align::*;

    // XA spans (0, 0) to (10, 6) um, and XB's origin lies 0.5 um in and 1 um up
    let cases = [
        ("above", None, (500, 11000)),
        ("above", Some(Left), (500, 11000)),
        ("above", Some(Right), (6500, 11000)),
        ("above", Some(Centre), (3500, 11000)),
        ("below", None, (500, -5000)),
        ("below", Some(Right), (6500, -5000)),
        ("below", Some(Centre), (3500, -5000)),
        ("right_of", None, (14500, 1000)),
        ("right_of", Some(Top), (14500, 5000)),
        ("right_of", Some(Centre), (14500, 3000)),
        ("left_of", Some(Bottom), (-7500, 1000)),
        ("left_of", Some(Top), (-7500, 5000)),
        ("left_of", Some(Centre), (-7500, 3000)),
    ];
    for (relation, align, want) in cases {
        let at = placed(&["XA", "XB"], &[XA, XB], vec![group(&["XA"]), against(&["XB"], relation, "XA", align)])
            .unwrap_or_else(|e| panic!("{relation} {align:?}: {e:#}"));
        assert_eq!(at[0], (Orient::R0, (1000, 2000)), "{relation} {align:?}");
        assert_eq!(at[1], (Orient::R0, want), "{relation} {align:?}");
    }

    // The larger one placed against the smaller
    for (align, x) in [(Centre, -2000), (Right, -5000), (Left, 1000)] {
        let at = placed(&["XA", "XB"], &[XA, XB], vec![group(&["XB"]), against(&["XA"], "above", "XB", Some(align))])
            .unwrap();
        assert_eq!((at[0].1, at[1].1), ((x, 8000), (500, 1000)), "{align:?}");
    }
}

#[test]
fn a_group_gap_and_shift_override_the_floorplan() {
    let mut g = against(&["XB"], "above", "XA", None);
    g.gap_um = Some(2.0);
    g.shift_um = Some([1.0, -0.5]);
    let at = placed(&["XA", "XB"], &[XA, XB], vec![group(&["XA"]), g]).unwrap();
    assert_eq!(at[1].1, (1500, 8500));
}

#[test]
fn a_row_runs_left_to_right_and_a_column_bottom_up() {
    let names = ["XA", "XB", "XC"];
    let sizes = [XA, XB, XC];
    let row = placed(&names, &sizes, vec![group(&["XA"]), against(&["XB", "XC"], "above", "XA", None)]).unwrap();
    assert_eq!((row[1].1, row[2].1), ((500, 11000), (8000, 10000)));

    // The group's own gap holds inside it and towards XA
    let mut column = against(&["XB", "XC"], "right_of", "XA", Some(Align::Top));
    column.column = true;
    column.gap_um = Some(1.0);
    let col = placed(&names, &sizes, vec![group(&["XA"]), column]).unwrap();
    assert_eq!((col[1].1, col[2].1), ((11500, 1000), (11000, 3000)));
}

#[test]
fn a_series_is_placed_in_index_order() {
    let names = ["XM10", "XM2", "XM1", "XK"];
    let sizes = [XC; 4];
    let at = placed(&names, &sizes, vec![group(&["XM*", "XK_*"])]).unwrap();
    // XM1, XM2, XM10, then XK, each 2 um wide with 4 um between
    assert_eq!(at.iter().map(|a| a.1 .0).collect::<Vec<_>>(), [12000, 6000, 0, 18000]);
}

#[test]
fn r90_and_mx_turn_the_bounding_box() {
    // 4 x 3 um, off its origin
    let body = Rect::new(-500, -1000, 3500, 2000);
    let at = placed(&["XB"], &[body], vec![CorePlace { orient: Orient::R90, ..group(&["XB"]) }]).unwrap();
    assert_eq!(at[0], (Orient::R90, (2000, 500)));
    assert_eq!(put(at[0].0, at[0].1, &body), Rect::new(0, 0, 3000, 4000));

    let cases = [
        (Orient::R90, "right_of", Align::Bottom, (16000, 500), Rect::new(14000, 0, 17000, 4000)),
        (Orient::MX, "right_of", Align::Top, (14500, 5000), Rect::new(14000, 3000, 18000, 6000)),
        (Orient::MX, "above", Align::Right, (6500, 12000), Rect::new(6000, 10000, 10000, 13000)),
        (Orient::R90, "above", Align::Right, (9000, 10500), Rect::new(7000, 10000, 10000, 14000)),
    ];
    for (orient, relation, align, origin, bbox) in cases {
        let g = CorePlace { orient, ..against(&["XB"], relation, "XA", Some(align)) };
        let at = placed(&["XA", "XB"], &[XA, body], vec![group(&["XA"]), g]).unwrap();
        assert_eq!(at[1], (orient, origin), "{orient:?} {relation}");
        assert_eq!(put(orient, origin, &body), bbox, "{orient:?} {relation}");
    }
}

#[test]
fn a_device_left_out_or_an_entry_naming_none_fails() {
    let names = ["XA", "XB", "XC"];
    let sizes = [XA, XB, XC];
    let e = place_error(&names, &sizes, vec![group(&["XA"])]);
    assert!(e.contains("places 2 of t: XB, XC"), "{e}");
    let e = place_error(&names, &sizes, vec![group(&["XA", "XC"])]);
    assert!(e.contains("places 1 of t: XB"), "{e}");

    let e = place_error(&names, &sizes, vec![group(&["XA"]), against(&["XB", "XC", "XSPARE"], "above", "XA", None)]);
    assert!(e.contains("layout.core.place 2") && e.contains("\"XSPARE\" names no device of t"), "{e}");
    for bare in ["*", "XQ*"] {
        let e = place_error(&names, &sizes, vec![group(&["XA", "XB", "XC", bare])]);
        assert!(e.contains(&format!("{bare:?} names no device")), "{e}");
    }
}

#[test]
fn a_device_placed_twice_fails() {
    let names = ["XA", "XB", "XC"];
    let sizes = [XA, XB, XC];
    let e = place_error(&names, &sizes, vec![group(&["XA"]), against(&["XB", "XB", "XC"], "above", "XA", None)]);
    assert!(e.contains("XB is placed twice"), "{e}");
    let e = place_error(&names, &sizes, vec![group(&["XA", "XB"]), against(&["XC", "XB"], "above", "XA", None)]);
    assert!(e.contains("XB is placed twice"), "{e}");
}

#[test]
fn a_group_against_no_device_or_a_later_one_fails() {
    let names = ["XA", "XB", "XC"];
    let sizes = [XA, XB, XC];
    let e = place_error(&names, &sizes, vec![group(&["XA"]), against(&["XB", "XC"], "left_of", "XNONE", None)]);
    assert!(e.contains("layout.core.place 2 is placed left_of \"XNONE\", which names no device"), "{e}");

    let later = vec![group(&["XA"]), against(&["XB"], "above", "XC", None), against(&["XC"], "below", "XA", None)];
    let e = place_error(&names, &sizes, later);
    assert!(e.contains("layout.core.place 2 is placed above XC, which no earlier group places"), "{e}");

    let itself = vec![group(&["XA"]), against(&["XB", "XC"], "right_of", "XC", None)];
    let e = place_error(&names, &sizes, itself);
    assert!(e.contains("placed right_of XC, which no earlier group places"), "{e}");
}

#[test]
fn an_align_across_the_relation_fails() {
    for (relation, align) in
        [("above", Align::Top), ("below", Align::Bottom), ("left_of", Align::Left), ("right_of", Align::Right)]
    {
        let e =
            place_error(&["XA", "XB"], &[XA, XB], vec![group(&["XA"]), against(&["XB"], relation, "XA", Some(align))]);
        assert!(e.contains(&format!("align {align:?} does not apply {relation} a device")), "{e}");
    }
}

#[test]
fn overlapping_groups_fail_in_either_netlist_order() {
    // XB shifted 5 um down into XA
    let mut g = against(&["XB"], "above", "XA", None);
    g.shift_um = Some([0.0, -5.0]);
    let groups = vec![group(&["XA"]), g];
    let e = place_error(&["XA", "XB"], &[XA, XB], groups.clone());
    assert!(e.contains("XA at (0.00, 0.00) to (10.00, 6.00) um overlaps XB at (0.00, 5.00) to (4.00, 7.00) um"), "{e}");
    let e = place_error(&["XB", "XA"], &[XB, XA], groups);
    assert!(e.contains("XB at (0.00, 5.00) to (4.00, 7.00) um overlaps XA at (0.00, 0.00) to (10.00, 6.00) um"), "{e}");

    // Touching is no overlap
    let mut g = against(&["XB"], "above", "XA", None);
    g.gap_um = Some(0.0);
    placed(&["XA", "XB"], &[XA, XB], vec![group(&["XA"]), g]).unwrap();
}

// RECORD

fn record() -> String {
    std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/lna.toml")).unwrap()
}

fn edited(from: &str, to: &str) -> String {
    let text = record();
    assert_eq!(text.matches(from).count(), 1, "{from:?} is in lna.toml once");
    text.replace(from, to)
}

fn parse_error(text: &str) -> String {
    match Design::parse(text) {
        Ok(_) => panic!("an edited record parsed"),
        Err(e) => format!("{e:#}"),
    }
}

#[test]
fn the_committed_floorplan_parses() {
    let d = Design::parse(&record()).unwrap();
    let c = d.core_layout().unwrap();
    assert!(c.place.len() > 10 && c.wire.len() > 30);
    assert_eq!(c.place[8].orient, Orient::R90);
    assert_eq!(c.place[2].align, Some(Align::Centre));
}

#[test]
fn a_floorplan_out_of_range_fails_naming_the_key() {
    let cases = [
        (
            "devices = [\"XQ2\"]\nabove = \"XQ1\"\n",
            "devices = [\"XQ2\"]\nabove = \"XQ1\"\nleft_of = \"XQ1\"\n",
            "layout.core.place 2 (XQ2) needs exactly one of above, below, left_of and right_of, not 2",
        ),
        (
            "devices = [\"XQ1\"]\n",
            "devices = [\"XQ1\"]\nbelow = \"XQ2\"\n",
            "layout.core.place 1 (XQ1) is the first and is placed against nothing",
        ),
        ("devices = [\"XQREF\"]", "devices = []", "layout.core.place 6 places no device"),
        ("\"Metal5\"\nwidth_um = 10.0", "\"Metal5\"\nwidth_um = 0.1", "layout.core.wire 2 (emit) width_um = 0.1: 0.2 to 100 um"),
        ("\"Metal5\"\nwidth_um = 10.0", "\"Metal5\"\nwidth_um = 101.0", "layout.core.wire 2 (emit) width_um = 101: 0.2 to 100 um"),
        ("gap_um = 4.0\nmargin_um", "gap_um = nan\nmargin_um", "layout.core.gap_um = NaN"),
        ("margin_um = 8.0", "margin_um = inf", "layout.core.margin_um = inf"),
        ("gap_um = 10.0", "gap_um = inf", "layout.core.place 6 gap_um = inf"),
        ("gap_um = 10.0", "gap_um = nan", "layout.core.place 6 gap_um = NaN"),
        ("shift_um = [0.0, 3.0]", "shift_um = [nan, 3.0]", "layout.core.place 7 shift_um = [NaN, 3.0]"),
        ("shift_um = [0.0, 3.0]", "shift_um = [0.0, -inf]", "layout.core.place 7 shift_um = [0.0, -inf]"),
        ("run_um = -6.0", "run_um = inf", "run_um = inf"),
        ("name = \"vdd\"", "name = \"emit\"", "layout.core.wire 18 (vdd): two wires are named emit"),
    ];
    for (from, to, says) in cases {
        let e = parse_error(&edited(from, to));
        assert!(e.contains(says), "{to:?}: {e}");
    }
}

#[test]
fn a_garbled_floorplan_does_not_parse() {
    // [layout.core] as a string, and place as a string
    let text = record();
    let head = &text[..text.find("[layout.core]").unwrap()];
    let as_string = head.replace("guard_ring_width_um = 1.0\n", "guard_ring_width_um = 1.0\ncore = \"lna_core\"\n");
    assert_ne!(as_string, head);
    let e = parse_error(&as_string);
    assert!(e.contains("core = \"lna_core\"") && e.contains("expected struct CoreLayout"), "{e}");
    let e = parse_error(&format!("{head}[layout.core]\ngap_um = 4.0\nmargin_um = 8.0\nplace = \"XQ1\"\n"));
    assert!(e.contains("place = \"XQ1\"") && e.contains("invalid type: string \"XQ1\", expected a sequence"), "{e}");

    // Unknown keys and values
    let cases = [
        ("margin_um = 8.0\n", "margin_um = 8.0\nspacing_um = 1.0\n", "unknown field `spacing_um`"),
        ("column = true\nright_of", "colum = true\nright_of", "unknown field `colum`"),
        ("run_um = -6.0", "run = -6.0", "unknown field `run`"),
        ("orient = \"R90\"", "orient = \"R45\"", "unknown variant `R45`"),
        ("align = \"centre\"", "align = \"middle\"", "unknown variant `middle`"),
        ("offset_um = 0.75", "offset_um = \"0.75\"", "invalid type: string \"0.75\", expected f64"),
    ];
    for (from, to, says) in cases {
        let e = parse_error(&edited(from, to));
        assert!(e.contains(says), "{to:?}: {e}");
    }
}

// ORIENTATION

// GDS: mirror in y when reflected, then turn anticlockwise by the angle
fn gds_transform(s: &Option<GdsStrans>, (x, y): (i64, i64)) -> (i64, i64) {
    let Some(s) = s else { return (x, y) };
    let y = if s.reflected { -y } else { y };
    let a = s.angle.unwrap_or(0.0).to_radians();
    let (c, n) = (a.cos().round() as i64, a.sin().round() as i64);
    (c * x - n * y, n * x + c * y)
}

const EVERY: [Orient; 8] =
    [Orient::R0, Orient::R90, Orient::R180, Orient::R270, Orient::MX, Orient::MY, Orient::MXR90, Orient::MYR90];

fn written_and_read(strans: Vec<Option<GdsStrans>>) -> Vec<Option<GdsStrans>> {
    let mut leaf = GdsStruct::new("leaf");
    leaf.elems.push(boundary(M1, &Rect::new(0, 0, 100, 200)));
    let mut top = GdsStruct::new("top");
    for s in strans {
        top.elems.push(GdsElement::GdsStructRef(GdsStructRef {
            name: "leaf".into(),
            xy: GdsPoint::new(0, 0),
            strans: s,
            ..Default::default()
        }));
    }
    let mut lib = GdsLibrary::new("t");
    lib.structs = vec![leaf, top];
    let lib = GdsLibrary::from_bytes(bytes_of(&lib)).unwrap();
    let top = lib.structs.iter().find(|s| s.name == "top").unwrap();
    top.elems
        .iter()
        .map(|e| match e {
            GdsElement::GdsStructRef(r) => r.strans.clone(),
            e => panic!("{e:?} in top"),
        })
        .collect()
}

#[test]
fn every_orientation_survives_the_gds_and_matches_its_transform() {
    let back = written_and_read(EVERY.iter().map(|o| strans(*o)).collect());
    assert_eq!(back.len(), EVERY.len());
    for (o, s) in EVERY.iter().zip(&back) {
        assert_eq!(orient_of_strans(s, "x").unwrap(), *o);
        for p in [(1, 2), (-3, 7), (5, -11)] {
            assert_eq!(apply(matrix(*o), p), gds_transform(s, p), "{o:?} at {p:?}");
        }
    }

    // Named as the record says: MX flips y, MY flips x, R90 turns anticlockwise
    assert_eq!(apply(matrix(Orient::MX), (1, 2)), (1, -2));
    assert_eq!(apply(matrix(Orient::MY), (1, 2)), (-1, 2));
    assert_eq!(apply(matrix(Orient::R90), (1, 0)), (0, 1));
    assert_eq!(apply(matrix(Orient::MXR90), (1, 2)), apply(matrix(Orient::R90), (1, -2)));
}

#[test]
fn a_turned_or_scaled_strans_fails() {
    let turned = |a: f64| Some(GdsStrans { angle: Some(a), ..Default::default() });
    let bad = vec![
        turned(45.0),
        turned(-90.0),
        Some(GdsStrans { mag: Some(2.0), ..Default::default() }),
        Some(GdsStrans { mag: Some(0.5), angle: Some(90.0), ..Default::default() }),
        Some(GdsStrans { abs_mag: true, ..Default::default() }),
        Some(GdsStrans { abs_angle: true, ..Default::default() }),
    ];
    let says = ["turned by 45 degrees", "turned by -90 degrees", "scaled", "scaled", "scaled", "scaled"];
    for (s, says) in written_and_read(bad).iter().zip(says) {
        let e = orient_of_strans(s, "an instance of leaf").unwrap_err().to_string();
        assert!(e.contains("an instance of leaf") && e.contains(says), "{s:?}: {e}");
    }
    let unit = Some(GdsStrans { mag: Some(1.0), angle: Some(0.0), ..Default::default() });
    assert_eq!(orient_of_strans(&unit, "x").unwrap(), Orient::R0);
}

#[test]
fn flat_shapes_compose_two_levels_of_orientation() {
    let body = Rect::new(10, 20, 110, 220);
    for outer in EVERY {
        for inner in EVERY {
            let mut leaf = GdsStruct::new("leaf");
            leaf.elems.push(boundary(M2, &body));
            let mut mid = GdsStruct::new("mid");
            mid.elems.push(GdsElement::GdsStructRef(GdsStructRef {
                name: "leaf".into(),
                xy: GdsPoint::new(1000, -300),
                strans: strans(inner),
                ..Default::default()
            }));
            let mut top = GdsStruct::new("top");
            top.elems.push(GdsElement::GdsStructRef(GdsStructRef {
                name: "mid".into(),
                xy: GdsPoint::new(-70, 5000),
                strans: strans(outer),
                ..Default::default()
            }));
            let got = flat_shapes(&[leaf, mid, top], "top").unwrap();

            let corners = [(body.x0, body.y0), (body.x1, body.y1)].map(|p| {
                let (x, y) = gds_transform(&strans(inner), p);
                let (x, y) = gds_transform(&strans(outer), (x + 1000, y - 300));
                (x - 70, y + 5000)
            });
            let want = Rect::new(corners[0].0, corners[0].1, corners[1].0, corners[1].1);
            assert_eq!(got, [(M2, want)], "{inner:?} inside {outer:?}");
        }
    }
}

#[test]
fn flat_shapes_refuses_a_missing_cell_a_loop_and_an_array() {
    let mut top = GdsStruct::new("top");
    top.elems.push(GdsElement::GdsStructRef(GdsStructRef { name: "gone".into(), ..Default::default() }));
    let e = flat_shapes(&[top], "top").unwrap_err().to_string();
    assert!(e.contains("no cell gone in the library"), "{e}");
    assert!(flat_shapes(&[], "top").unwrap_err().to_string().contains("no cell top"));

    let mut own = GdsStruct::new("own");
    own.elems.push(GdsElement::GdsStructRef(GdsStructRef { name: "own".into(), ..Default::default() }));
    let e = flat_shapes(&[own], "own").unwrap_err().to_string();
    assert!(e.contains("more than eight levels down"), "{e}");

    let mut arrayed = GdsStruct::new("arrayed");
    arrayed.elems.push(GdsElement::GdsArrayRef(gds21::GdsArrayRef {
        name: "leaf".into(),
        xy: [GdsPoint::new(0, 0), GdsPoint::new(200, 0), GdsPoint::new(0, 200)],
        cols: 2,
        rows: 2,
        ..Default::default()
    }));
    let e = flat_shapes(&[arrayed, GdsStruct::new("leaf")], "arrayed").unwrap_err().to_string();
    assert!(e.contains("holds an array of leaf"), "{e}");
}

// CUT STACKS

fn on_layer(shapes: &[(Layer, Rect)], layer: Layer) -> Vec<Rect> {
    shapes.iter().filter(|(l, _)| *l == layer).map(|(_, r)| *r).collect()
}

fn inside(r: &Rect, outer: &Rect) -> bool {
    outer.x0 <= r.x0 && outer.y0 <= r.y0 && r.x1 <= outer.x1 && r.y1 <= outer.y1
}

fn sorted(mut shapes: Vec<(Layer, Rect)>) -> Vec<(Layer, Rect)> {
    shapes.sort_by_key(|(l, r)| (*l, r.x0, r.y0, r.x1, r.y1));
    shapes
}

// Cuts of one layer keep their size and space, and a large array its wider pitch one way
fn check_cuts(cuts: &[Rect], size: i64, space: i64, wide: i64) {
    for (i, a) in cuts.iter().enumerate() {
        assert_eq!((a.w(), a.h()), (size, size), "{a:?}");
        assert_eq!((a.x0 % GRID, a.y0 % GRID), (0, 0), "{a:?} off the grid");
        for b in &cuts[i + 1..] {
            let apart = (b.x0 - a.x1).max(a.x0 - b.x1).max(b.y0 - a.y1).max(a.y0 - b.y1);
            assert!(apart >= space, "{a:?} and {b:?} {apart} nm apart");
        }
    }
    let mut xs: Vec<i64> = cuts.iter().map(|c| c.x0).collect();
    let mut ys: Vec<i64> = cuts.iter().map(|c| c.y0).collect();
    xs.sort();
    xs.dedup();
    ys.sort();
    ys.dedup();
    if xs.len() > 3 && ys.len() > 3 {
        let pitch = |v: &[i64]| v.windows(2).map(|w| w[1] - w[0]).min().unwrap();
        assert!(
            pitch(&xs).max(pitch(&ys)) >= size + wide,
            "a {} x {} array at the narrow pitch both ways",
            xs.len(),
            ys.len()
        );
    }
}

#[test]
fn a_large_stack_holds_every_cut_layer_inside_its_margins() {
    for region in [Rect::new(0, 0, 20000, 12000), Rect::new(-3005, 1000, 4000, 9005)] {
        let shapes = stack(&region, M1, TM1, "w").unwrap();
        assert_eq!(sorted(stack(&region, TM1, M1, "w").unwrap()), sorted(shapes.clone()), "either order of the layers");
        for cut in [V1, V2, V3, V4] {
            let cuts = on_layer(&shapes, cut);
            assert!(cuts.len() > 16, "{} cuts on {cut:?}", cuts.len());
            assert!(cuts.iter().all(|c| inside(&c.grow(CUT_MARGIN), &region)), "{cut:?} off its margin in {region:?}");
            check_cuts(&cuts, V_SIZE, V_SPACE, V_SPACE_ARRAY);
        }
        let tv1 = on_layer(&shapes, TV1);
        assert!(tv1.len() > 4, "{} TopVia1 cuts", tv1.len());
        assert!(tv1.iter().all(|c| inside(&c.grow(TV1_MARGIN), &region)), "TopVia1 off its margin in {region:?}");
        check_cuts(&tv1, TV1_SIZE, TV1_SPACE, TV1_SPACE);

        // The metals between carry the cuts below and above them
        for (k, metal) in [M2, M3, M4, M5].into_iter().enumerate() {
            let pads = on_layer(&shapes, metal);
            assert!(!pads.is_empty(), "no {metal:?}");
            for cut in [CUTS[k], CUTS[k + 1]] {
                let enclosure = if cut == TV1 { 100 } else { 50 };
                for c in on_layer(&shapes, cut) {
                    assert!(pads.iter().any(|p| inside(&c.grow(enclosure), p)), "{cut:?} {c:?} off {metal:?}");
                }
            }
        }
        assert!(on_layer(&shapes, M1).is_empty() && on_layer(&shapes, TM1).is_empty(), "pads on the end metals");
    }
}

#[test]
fn a_resistor_head_gets_one_column_of_via1() {
    let strip = Rect::new(1000, 2000, 1260, 12000);
    let shapes = stack(&strip, M1, M2, "w").unwrap();
    let cuts = on_layer(&shapes, V1);
    assert_eq!(cuts.len(), shapes.len(), "Via1 alone over the strip");
    assert!(cuts.len() >= 20, "{} cuts", cuts.len());
    assert!(cuts.iter().all(|c| c.x0 == cuts[0].x0), "one column: {cuts:?}");
    for c in &cuts {
        // V1.c across the strip, the endcap's V1.c1 along it
        assert!(c.x0 - strip.x0 >= 10 && strip.x1 - c.x1 >= 10, "{c:?} across {strip:?}");
        assert!(c.y0 - strip.y0 >= 50 && strip.y1 - c.y1 >= 50, "{c:?} along {strip:?}");
    }
    check_cuts(&cuts, V_SIZE, V_SPACE, V_SPACE_ARRAY);

    // The same strip lying along x
    let across = Rect::new(2000, 1000, 12000, 1260);
    let cuts = on_layer(&stack(&across, M2, M1, "w").unwrap(), V1);
    assert!(cuts.len() >= 20 && cuts.iter().all(|c| c.y0 == cuts[0].y0), "one row: {cuts:?}");
    assert!(cuts.iter().all(|c| c.y0 - across.y0 >= 10 && c.x0 - across.x0 >= 50 && across.x1 - c.x1 >= 50));
}

#[test]
fn a_stack_without_room_for_a_cut_array_fails_naming_the_wire() {
    // No lone centre cut: it would carry the whole current of the wire
    let tiny = Rect::new(1000, 1000, 1100, 1100);
    for (a, b) in [(M1, M2), (M5, TM1), (M4, M5), (M1, TM1)] {
        let e = format!("{:#}", stack(&tiny, a, b, "layout.core.wire 18 (vdd)").unwrap_err());
        assert!(e.contains("layout.core.wire 18 (vdd)") && (e.contains("no Via") || e.contains("no TopVia1")), "{e}");
    }

    // Where one cut fits it needs no pad
    let held = stack(&Rect::new(0, 0, 300, 300), M1, M2, "w").unwrap();
    assert_eq!(on_layer(&held, V1).len(), 1);
    assert!(on_layer(&held, M1).is_empty() && on_layer(&held, M2).is_empty(), "{held:?}");
}

// LEGS

#[test]
fn ends_facing_in_x_get_one_vertical_strap() {
    let a = Rect::new(0, 0, 1000, 1000);
    let b = Rect::new(200, 5000, 1400, 6000);
    assert_eq!(legs(&a, &b, None, 0, None, false, "w").unwrap(), [Rect::new(200, 500, 1000, 5500)]);
    assert_eq!(legs(&b, &a, None, 0, None, false, "w").unwrap(), [Rect::new(200, 500, 1000, 5500)]);
    assert_eq!(legs(&a, &b, Some(400), 0, None, false, "w").unwrap(), [Rect::new(400, 500, 800, 5500)]);
    assert_eq!(legs(&a, &b, Some(400), 100, None, false, "w").unwrap(), [Rect::new(500, 500, 900, 5500)]);
    assert_eq!(legs(&a, &b, None, 0, None, true, "w").unwrap(), [Rect::new(200, 0, 1000, 6000)]);
}

#[test]
fn ends_facing_in_y_get_one_horizontal_strap() {
    let a = Rect::new(0, 0, 1000, 1000);
    let b = Rect::new(4000, 300, 5000, 2000);
    assert_eq!(legs(&a, &b, None, 0, None, false, "w").unwrap(), [Rect::new(500, 300, 4500, 1000)]);
    assert_eq!(legs(&b, &a, None, 0, None, false, "w").unwrap(), [Rect::new(500, 300, 4500, 1000)]);
    assert_eq!(legs(&a, &b, Some(200), -100, None, false, "w").unwrap(), [Rect::new(500, 450, 4500, 650)]);
    assert_eq!(legs(&a, &b, None, 0, None, true, "w").unwrap(), [Rect::new(0, 300, 5000, 1000)]);
}

#[test]
fn ends_that_do_not_face_need_width_and_bend() {
    let a = Rect::new(0, 0, 1000, 1000);
    let b = Rect::new(5000, 5000, 6000, 6000);
    let e = legs(&a, &b, None, 0, None, false, "layout.core.wire 3").unwrap_err().to_string();
    assert!(e.contains("layout.core.wire 3") && e.contains("width_um and bend"), "{e}");
    let e = legs(&a, &b, Some(400), 0, None, false, "layout.core.wire 3").unwrap_err().to_string();
    assert!(e.contains("needs bend"), "{e}");
    let e = legs(&a, &b, None, 0, Some(Bend::Xy), false, "layout.core.wire 3").unwrap_err().to_string();
    assert!(e.contains("width_um"), "{e}");
}

#[test]
fn an_l_has_two_legs_that_meet() {
    let a = Rect::new(0, 0, 1000, 1000);
    let far =
        [Rect::new(5000, 5000, 6000, 6000), Rect::new(-6000, -7000, -5000, -6000), Rect::new(5000, -7000, 6000, -6000)];
    for b in far {
        for bend in [Bend::Xy, Bend::Yx] {
            let l = legs(&a, &b, Some(400), 0, Some(bend), false, "w").unwrap();
            assert_eq!(l.len(), 2, "{bend:?} to {b:?}");
            let corner = l[0].intersect(&l[1]).unwrap_or_else(|| panic!("{bend:?} to {b:?}: {l:?} do not meet"));
            assert_eq!((corner.w(), corner.h()), (400, 400), "{bend:?} to {b:?}");
            assert!(l[0].contains_point(500, 500) && l[1].contains_point(b.centre().0, b.centre().1), "{l:?}");
            let (first, second) = (l[0], l[1]);
            match bend {
                // Along x from a at its centre, then along y into b
                Bend::Xy => assert!(first.h() == 400 && second.w() == 400, "{l:?}"),
                Bend::Yx => assert!(first.w() == 400 && second.h() == 400, "{l:?}"),
            }
            assert!(l[0].intersect(&a).is_some() && l[1].intersect(&b).is_some(), "{l:?}");
        }
    }
}

// NETS

fn terminal_inst(name: &str, terminals: &[(&str, &str)], at: i64) -> Inst {
    Inst {
        name: name.into(),
        body: Body::Device(0),
        orient: Orient::R0,
        origin: (at, 0),
        bbox: Rect::new(at, 0, at + 1000, 3000),
        terminals: terminals
            .iter()
            .enumerate()
            .map(|(k, (t, net))| Terminal {
                name: t.to_string(),
                net: net.to_string(),
                layer: M1,
                rects: vec![Rect::new(at, 2000 * k as i64, at + 1000, 2000 * k as i64 + 500)],
            })
            .collect(),
    }
}

// XA, XB and XC share n1 on terminal 1 and n2 or vss on terminal 2
fn three() -> (Subckt, Vec<Inst>) {
    let insts = vec![
        terminal_inst("XA", &[("1", "n1"), ("2", "n2")], 0),
        terminal_inst("XB", &[("1", "n1"), ("2", "n2")], 3000),
        terminal_inst("XC", &[("1", "n1"), ("2", "vss")], 6000),
    ];
    (Subckt::new("t", &["vss"]), insts)
}

fn joined(insts: &[Inst], net: &str, from: &str, to: &str, name: Option<&str>, drawn: &[Drawn]) -> Result<Drawn> {
    let from = end_of(from, insts, drawn, net, "w")?;
    let to = end_of(to, insts, drawn, net, "w")?;
    Ok(Drawn { what: "w".into(), net: net.into(), name: name.map(String::from), legs: vec![(M1, Rect::new(0, 0, 7000, 200))], from, to })
}

#[test]
fn a_net_in_pieces_names_its_loose_terminal() {
    let (cell, insts) = three();
    let mut drawn = vec![];
    drawn.push(joined(&insts, "n1", "XA.1", "XB.1", None, &drawn).unwrap());
    drawn.push(joined(&insts, "n2", "XB.2", "XA.2", None, &drawn).unwrap());
    let e = connected(&cell, &insts, &drawn).unwrap_err().to_string();
    assert!(e.contains("net n1 of t in pieces: XC.1 is not joined to XA.1"), "{e}");

    // The loose one first in the netlist
    let mut first = insts.clone();
    first.rotate_right(1);
    let moved: Vec<Drawn> = [("n1", "XA.1", "XB.1"), ("n2", "XB.2", "XA.2")]
        .iter()
        .map(|(n, f, t)| joined(&first, n, f, t, None, &[]).unwrap())
        .collect();
    let e = connected(&cell, &first, &moved).unwrap_err().to_string();
    assert!(e.contains("net n1 of t in pieces: XA.1, XB.1 is not joined to XC.1"), "{e}");

    // Closed through a named wire, with vss on one terminal alone
    drawn[0].name = Some("trunk".into());
    let last = joined(&insts, "n1", "XC.1", "wire:trunk", None, &drawn).unwrap();
    drawn.push(last);
    connected(&cell, &insts, &drawn).unwrap();
}

#[test]
fn an_end_on_another_net_names_both() {
    let (_, insts) = three();
    let e = end_of("XC.2", &insts, &[], "n2", "layout.core.wire 4").unwrap_err().to_string();
    assert!(e.contains("layout.core.wire 4: XC.2 is on net vss, not n2"), "{e}");

    let trunk = Drawn { name: Some("trunk".into()), ..joined(&insts, "n1", "XA.1", "XB.1", None, &[]).unwrap() };
    let e = end_of("wire:trunk", &insts, &[trunk.clone()], "n2", "w").unwrap_err().to_string();
    assert!(e.contains("wire trunk is on net n1, not n2"), "{e}");
    let e = end_of("wire:branch", &insts, &[trunk], "n1", "w").unwrap_err().to_string();
    assert!(e.contains("no earlier wire is named branch"), "{e}");
}

#[test]
fn a_garbled_end_fails() {
    let (_, mut insts) = three();
    insts[0].terminals[0].rects.push(Rect::new(0, 8000, 1000, 8500));
    let cases = [
        ("XA", "is no INSTANCE.TERMINAL"),
        ("XZ.1", "\"XZ\" names no device"),
        ("XB.3", "XB has no terminal \"3\" (it has 1, 2)"),
        ("XA.1", "XA.1 is in 2 pieces: name one as XA.1#K"),
        ("XA.1#2", "XA.1 has no piece 2"),
        ("XA.1#x", "has no piece number"),
    ];
    for (spec, says) in cases {
        let e = end_of(spec, &insts, &[], "n1", "w").unwrap_err().to_string();
        assert!(e.contains(says), "{spec}: {e}");
    }
    match end_of("XA.1#1", &insts, &[], "n1", "w").unwrap() {
        End::Terminal { inst, term, rect, layer } => {
            assert_eq!((inst, term, rect, layer), (0, 0, Rect::new(0, 8000, 1000, 8500), M1))
        }
        e => panic!("{e:?}"),
    }
}

// READ BACK

// A core by hand: the blocks XA and XC, the leaf XB turned a quarter, five ports on four sides
fn small_core() -> CoreCell {
    let mut block = GdsStruct::new("blk_a");
    block.elems.push(boundary(M1, &Rect::new(0, 0, 3000, 2000)));
    block.elems.push(boundary(M2, &Rect::new(500, 500, 2500, 1500)));
    let block = macro_of("blk_a", vec![block], vec![]).unwrap();

    let body = Rect::new(0, 0, 1000, 4000);
    let mut drawn = GdsStruct::new("as_drawn");
    drawn.elems.push(boundary(M1, &body));
    let device =
        DeviceLeaf { kind: "rsil".into(), cell: drawn, bbox: body, terminals: vec![], shapes: vec![(M1, body)] };
    let leaf = bias::Leaf { name: "rsil_t".into(), script_args: vec![], device: Some(device) };

    // XB would overlap XA at R0, and turned it lies below
    let inst = |name: &str, body: Body, orient: Orient, origin: (i64, i64), size: &Rect| Inst {
        name: name.into(),
        body,
        orient,
        origin,
        bbox: put(orient, origin, size),
        terminals: vec![],
    };
    let insts = vec![
        inst("XA", Body::Macro(0), Orient::R0, (2000, 2000), &block.bbox),
        inst("XB", Body::Device(0), Orient::R90, (4500, 0), &body),
        inst("XC", Body::Macro(0), Orient::R0, (9000, 2000), &block.bbox),
    ];
    let pins = [
        ("a", M2, Rect::new(0, 2500, 2000, 3000)),
        ("b", M2, Rect::new(0, 3500, 2000, 4000)),
        ("c", M3, Rect::new(7000, 0, 7500, 2000)),
        ("d", M3, Rect::new(7000, 6000, 7500, 8000)),
        ("e", TM1, Rect::new(12000, 4000, 14000, 6000)),
    ]
    .map(|(name, layer, rect)| Pin { name: name.into(), layer, rect })
    .to_vec();
    CoreCell {
        subckt: Subckt::new(CORE_CELL, &["a", "b", "c", "d", "e"]),
        leaves: vec![leaf],
        macros: vec![block],
        insts,
        shapes: vec![(M2, Rect::new(0, 2500, 2500, 3000), "a".into())],
        pins,
        wires: vec![],
        outline: Rect::new(0, 0, 14000, 8000),
    }
}

fn bytes_of(lib: &GdsLibrary) -> Vec<u8> {
    let mut bytes = vec![];
    lib.write(&mut bytes).unwrap();
    bytes
}

fn top_of(lib: &mut GdsLibrary) -> &mut GdsStruct {
    lib.structs.iter_mut().find(|s| s.name == CORE_CELL).unwrap()
}

fn refs_to(top: &GdsStruct, cell: &str) -> Vec<usize> {
    (0..top.elems.len()).filter(|&k| matches!(&top.elems[k], GdsElement::GdsStructRef(r) if r.name == cell)).collect()
}

fn label<'a>(top: &'a mut GdsStruct, port: &str) -> &'a mut gds21::GdsTextElem {
    top.elems
        .iter_mut()
        .find_map(|e| match e {
            GdsElement::GdsTextElem(t) if t.string == port => Some(t),
            _ => None,
        })
        .unwrap()
}

// The pin shape of a port and its label, moved together
fn move_pin(top: &mut GdsStruct, pin: &Pin, dx: i32, dy: i32) {
    let shape = top
        .elems
        .iter_mut()
        .find_map(|e| match e {
            GdsElement::GdsBoundary(b)
                if Layer(b.layer, b.datatype) == pin_of(pin.layer)
                    && super::super::device::bbox_of(&b.xy) == pin.rect =>
            {
                Some(b)
            }
            _ => None,
        })
        .unwrap();
    for p in shape.xy.iter_mut() {
        p.x += dx;
        p.y += dy;
    }
    let t = label(top, &pin.name);
    t.xy.x += dx;
    t.xy.y += dy;
}

fn damaged(core: &CoreCell, edit: impl FnOnce(&mut GdsLibrary)) -> String {
    let mut lib = gds_library(core).unwrap();
    edit(&mut lib);
    match check_gds(&bytes_of(&lib), core) {
        Ok(()) => panic!("a damaged GDS passed"),
        Err(e) => format!("{e:#}"),
    }
}

#[test]
fn the_undamaged_core_reads_back() {
    let core = small_core();
    let lib = gds_library(&core).unwrap();
    check_gds(&bytes_of(&lib), &core).unwrap();
    let names: Vec<&str> = lib.structs.iter().map(|s| s.name.as_str()).collect();
    assert_eq!(names, ["blk_a", "rsil_t", CORE_CELL]);
}

#[test]
fn a_removed_or_duplicated_instance_fails() {
    let core = small_core();
    let e = damaged(&core, |lib| {
        let top = top_of(lib);
        let k = refs_to(top, "blk_a")[0];
        top.elems.remove(k);
    });
    assert!(e.contains("XA is found 0 times in the GDS of lna_core, not once"), "{e}");

    // The only instance of its cell: the cell is then left as a top cell
    let e = damaged(&core, |lib| {
        let top = top_of(lib);
        let k = refs_to(top, "rsil_t")[0];
        top.elems.remove(k);
    });
    assert!(e.contains("has the top cells rsil_t, lna_core, not lna_core alone"), "{e}");

    let e = damaged(&core, |lib| {
        let top = top_of(lib);
        let k = refs_to(top, "rsil_t")[0];
        let twin = top.elems[k].clone();
        top.elems.push(twin);
    });
    assert!(e.contains("XB is found 2 times"), "{e}");

    // One more block elsewhere, with every device still where placed
    let e = damaged(&core, |lib| {
        let top = top_of(lib);
        top.elems.push(GdsElement::GdsStructRef(GdsStructRef {
            name: "blk_a".into(),
            xy: GdsPoint::new(9000, 5000),
            ..Default::default()
        }));
    });
    assert!(e.contains("holds 4 instances for 3 devices"), "{e}");

    // Turned from where it was placed
    let e = damaged(&core, |lib| {
        let top = top_of(lib);
        let k = refs_to(top, "rsil_t")[0];
        if let GdsElement::GdsStructRef(r) = &mut top.elems[k] {
            r.strans = strans(Orient::R270);
        }
    });
    assert!(e.contains("XB is found 0 times"), "{e}");
}

#[test]
fn an_instance_moved_onto_another_fails() {
    // Moved in the GDS alone: no longer where it was placed
    let core = small_core();
    let e = damaged(&core, |lib| {
        let top = top_of(lib);
        let k = refs_to(top, "rsil_t")[0];
        if let GdsElement::GdsStructRef(r) = &mut top.elems[k] {
            r.xy = GdsPoint::new(8000, 2000);
        }
    });
    assert!(e.contains("XB is found 0 times"), "{e}");

    // Placed there too, in both orders of the instances: the turned XB then reaches into XA
    let mut over = small_core();
    over.insts[1].origin = (8000, 2000);
    let mut swapped = over.clone();
    swapped.insts.swap(0, 1);
    for core in [over, swapped] {
        let e = format!("{:#}", check_gds(&bytes_of(&gds_library(&core).unwrap()), &core).unwrap_err());
        assert!(e.contains("overlaps") && e.contains("rsil_t at") && e.contains("blk_a at"), "{e}");
        assert!(e.contains("Rect { x0: 4000, y0: 2000, x1: 8000, y1: 3000 }"), "{e}");
    }
}

#[test]
fn a_removed_or_moved_label_fails() {
    let core = small_core();
    let e = damaged(&core, |lib| {
        let top = top_of(lib);
        let k = top.elems.iter().position(|e| matches!(e, GdsElement::GdsTextElem(t) if t.string == "c")).unwrap();
        top.elems.remove(k);
    });
    assert!(e.contains("has 0 labels c, not one"), "{e}");

    let e = damaged(&core, |lib| {
        let t = label(top_of(lib), "a");
        t.xy = GdsPoint::new(10000, 7000);
    });
    assert!(e.contains("label a in the GDS of lna_core lies on no pin shape"), "{e}");

    let e = damaged(&core, |lib| {
        let t = label(top_of(lib), "e");
        t.layer = TEXT.0;
        t.texttype = TEXT.1;
    });
    assert!(e.contains("label e") && e.contains("no metal's label layer"), "{e}");

    let e = damaged(&core, |lib| {
        let top = top_of(lib);
        let twin = label(top, "d").clone();
        top.elems.push(GdsElement::GdsTextElem(twin));
    });
    assert!(e.contains("has 2 labels d, not one"), "{e}");
}

#[test]
fn a_label_moved_onto_another_ports_pin_fails() {
    // b's label on a's pin, both Metal2 at the left edge: LVS would join a and b
    let core = small_core();
    let e = damaged(&core, |lib| {
        let t = label(top_of(lib), "b");
        t.xy = GdsPoint::new(1000, 2750);
    });
    assert!(e.contains("label a") && e.contains("shares its pin") && e.ends_with("with b"), "{e}");
}

#[test]
fn a_pin_moved_off_the_outline_fails_on_every_side() {
    let core = small_core();
    // Left, bottom, top and right, each 0.5 um inwards
    for (port, dx, dy) in [("a", 500, 0), ("c", 0, 500), ("d", 0, -500), ("e", -500, 0)] {
        let pin = core.pins.iter().find(|p| p.name == port).unwrap().clone();
        let e = damaged(&core, |lib| move_pin(top_of(lib), &pin, dx, dy));
        assert!(e.contains(&format!("pin {port} of lna_core")) && e.contains("does not reach the outline"), "{e}");

        // Outwards, past the outline
        let e = damaged(&core, |lib| move_pin(top_of(lib), &pin, -dx, -dy));
        assert!(e.contains("lies outside the outline"), "{e}");
    }
}

#[test]
fn a_second_top_cell_fails_before_or_after_lna_core() {
    let core = small_core();
    let mut stray = GdsStruct::new("stray");
    stray.elems.push(boundary(M1, &Rect::new(0, 0, 500, 500)));
    let e = damaged(&core, |lib| lib.structs.push(stray.clone()));
    assert!(e.contains("has the top cells lna_core, stray, not lna_core alone"), "{e}");
    let e = damaged(&core, |lib| lib.structs.insert(0, stray.clone()));
    assert!(e.contains("has the top cells stray, lna_core, not lna_core alone"), "{e}");

    // lna_core placed inside another cell is no top cell
    let e = damaged(&core, |lib| {
        let mut wrapper = GdsStruct::new("wrapper");
        wrapper.elems.push(GdsElement::GdsStructRef(GdsStructRef { name: CORE_CELL.into(), ..Default::default() }));
        lib.structs.push(wrapper);
    });
    assert!(e.contains("has the top cells wrapper, not lna_core alone"), "{e}");
}

#[test]
fn a_garbled_gds_or_a_missing_cell_fails() {
    let core = small_core();
    let e = check_gds(b"this is no GDS", &core).unwrap_err().to_string();
    assert!(e.contains("does not read back"), "{e}");
    let bytes = bytes_of(&gds_library(&core).unwrap());
    let e = check_gds(&bytes[..bytes.len() / 2], &core).unwrap_err().to_string();
    assert!(e.contains("does not read back"), "{e}");
    assert!(check_gds(&[], &core).is_err());

    let e = damaged(&core, |lib| lib.structs.retain(|s| s.name != "rsil_t"));
    assert!(e.contains("no cell rsil_t in the library"), "{e}");

    let e = damaged(&core, |lib| {
        let top = top_of(lib);
        let k = refs_to(top, "blk_a")[0];
        if let GdsElement::GdsStructRef(r) = &mut top.elems[k] {
            r.strans = Some(GdsStrans { angle: Some(45.0), ..Default::default() });
        }
    });
    assert!(e.contains("an instance of blk_a in lna_core is turned by 45 degrees"), "{e}");
}

#[test]
fn a_leaf_that_was_never_drawn_writes_no_library() {
    let mut core = small_core();
    core.leaves[0].device = None;
    let e = gds_library(&core).unwrap_err().to_string();
    assert!(e.contains("the leaf rsil_t was not drawn"), "{e}");

    let mut clash = small_core();
    clash.macros[0].structs[0].name = CORE_CELL.into();
    clash.macros[0].cell = CORE_CELL.into();
    assert!(gds_library(&clash).unwrap_err().to_string().contains("named lna_core"));
}
