use anyhow::{bail, Result};
use std::path::{Path, PathBuf};
use std::process::Command;

pub const KNOWN: &[&str] = &["ihp-sg13g2"];

// NPN13G2

pub const DEVICE: &str = "npn13G2"; // the device SURA sizes and tiles
pub const NX_MAX: u32 = 10; // emitter stripes of an npn13G2 unit
/// Drawn emitter of one npn13G2 stripe, le x we = 0.9 um x 0.07 um. It is the
/// PCell's only size, and kit/ihp-sg13g2/npn_unit.py draws the same.
pub const STRIPE_AREA_UM2: f64 = 0.9 * 0.07;
/// NPN13G2_ICMAX of a stripe, from the SG13G2 Process Specification (Rev. 1.2),
/// section 3.1 (npn13g2). A unit of Nx stripes carries at most Nx times as much.
pub const IC_MAX_STRIPE_MA: f64 = 3.5;
pub const JC_MAX_MA_UM2: f64 = IC_MAX_STRIPE_MA / STRIPE_AREA_UM2; // about 55.6

#[derive(Debug, Clone)]
pub struct Kit {
    pub name: String,
    pub pdk_root: PathBuf, // $PDK_ROOT
}

impl Kit {
    /// The kit by name, with $PDK_ROOT taken from the environment.
    pub fn open(name: &str) -> Result<Kit> {
        let root = std::env::var_os("PDK_ROOT").map(PathBuf::from);
        Kit::open_at(name, root.as_deref())
    }

    pub fn open_at(name: &str, pdk_root: Option<&Path>) -> Result<Kit> {
        if !KNOWN.contains(&name) {
            bail!("unknown kit {name:?}: SURA knows {}", KNOWN.join(", "));
        }
        let Some(root) = pdk_root else {
            bail!("PDK_ROOT is not set: kit {name} is looked for under $PDK_ROOT");
        };
        let dir = root.join(name);
        if !dir.join("libs.tech").is_dir() {
            bail!("kit {name} is not installed: {} has no libs.tech", dir.display());
        }
        Ok(Kit { name: name.to_string(), pdk_root: root.to_path_buf() })
    }

    pub fn dir(&self) -> PathBuf {
        self.pdk_root.join(&self.name)
    }

    /// KLAYOUT_PATH for the kit's PCell library (SG13_dev) and technology.
    pub fn klayout_path(&self) -> PathBuf {
        self.dir().join("libs.tech/klayout")
    }

    /// PDK and PDK_ROOT on a child process. Every child must get them, because the
    /// kit's own start-up files read $PDK_ROOT/$PDK and a machine may export another
    /// kit in PDK.
    pub fn env(&self, cmd: &mut Command) {
        cmd.env("PDK", &self.name).env("PDK_ROOT", &self.pdk_root);
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn unknown_kit_fails_by_name() {
        let e = Kit::open_at("nokit", Some(Path::new("/"))).unwrap_err().to_string();
        assert!(e.contains("unknown kit \"nokit\""), "{e}");
    }

    #[test]
    fn missing_pdk_root_fails() {
        let e = Kit::open_at("ihp-sg13g2", None).unwrap_err().to_string();
        assert!(e.contains("PDK_ROOT is not set"), "{e}");
    }

    #[test]
    fn kit_missing_under_root_fails() {
        let tmp = tempfile::tempdir().unwrap();
        let e = Kit::open_at("ihp-sg13g2", Some(tmp.path())).unwrap_err().to_string();
        assert!(e.contains("is not installed"), "{e}");
    }
}
