// SG13G2 layout rules rev. 0.4, nm
pub const V_SIZE: i64 = 190; // V1.a, Vn.a
pub const V_SPACE_ARRAY: i64 = 290; // V1.b1, Vn.b1: arrays of more than 3 x 3
pub const V_SPACE: i64 = 220; // V1.b, Vn.b
pub const TV1_SIZE: i64 = 420; // TV1.a
pub const TV1_SPACE: i64 = 420; // TV1.b
pub const CONT_SIZE: i64 = 160; // Cnt.a
pub const CONT_SPACE: i64 = 200; // Cnt.b1 (0.20 for large arrays; 0.18 otherwise)
pub const ACT_CONT: i64 = 70; // Cnt.c
pub const PSD_OVER_ACTIV: i64 = 200; // npnG2.c
pub const MN_WIDE_SPACE: i64 = 240; // Mn.e: a line wider than 0.39 um over a run of 1 um
pub const M1_SPACE: i64 = 180; // M1.b
pub const MN_SPACE: i64 = 210; // Mn.b
pub const TM1_WIDTH: i64 = 1640; // TM1.a
pub const TM1_SPACE: i64 = 1640; // TM1.b
pub const PAD: i64 = 290; // Metal1 or Metal2 over a lone 0.19 um via, 0.05 um all round
pub const STACK_PAD: i64 = 400; // Mn.d: 0.144 um^2 at least

/// Least space between two shapes of a routing metal.
pub fn space_of(layer: super::geom::Layer) -> Option<i64> {
    use super::geom::*;
    match layer {
        M1 => Some(M1_SPACE),
        M2 | M3 | M4 | M5 => Some(MN_SPACE),
        TM1 => Some(TM1_SPACE),
        _ => None,
    }
}
