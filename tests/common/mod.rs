use std::path::{Path, PathBuf};
use sura::design::Design;
use sura::tile::{self, TileOptions};

pub const ROOT: &str = env!("CARGO_MANIFEST_DIR");

pub fn record() -> String {
    std::fs::read_to_string(Path::new(ROOT).join("lna.toml")).unwrap()
}

pub fn opts(out: &Path) -> TileOptions {
    TileOptions { out_dir: out.to_path_buf(), leaf_script: PathBuf::from(ROOT).join("kit/ihp-sg13g2/npn_unit.py") }
}

pub fn tile_into(out: &Path, text: &str) -> anyhow::Result<tile::TileReport> {
    let d = Design::parse(text)?;
    tile::run(&d, &opts(out))
}
