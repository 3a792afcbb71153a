use anyhow::{anyhow, bail, Context, Result};
use std::fs::{File, OpenOptions};
use std::io::{ErrorKind, Read, Write};
use std::os::fd::AsRawFd;
use std::os::unix::fs::OpenOptionsExt;
use std::os::unix::process::CommandExt;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::atomic::{AtomicBool, AtomicU64, Ordering};

fn folder_of(path: &Path) -> PathBuf {
    match path.parent() {
        Some(p) if !p.as_os_str().is_empty() => p.to_path_buf(),
        _ => PathBuf::from("."),
    }
}

// An unnamed file (O_TMPFILE) has no name until it is linked, so a run killed
// while writing it leaves nothing behind.
fn unnamed_in(dir: &Path) -> std::io::Result<File> {
    OpenOptions::new().write(true).custom_flags(libc::O_TMPFILE).mode(0o644).open(dir)
}

// The error of a file system or kernel without O_TMPFILE
fn lacks_tmpfile(error: &std::io::Error) -> bool {
    matches!(error.raw_os_error(), Some(libc::EOPNOTSUPP) | Some(libc::EISDIR) | Some(libc::EINVAL))
}

static SERIAL: AtomicU64 = AtomicU64::new(0);

fn temp_name(path: &Path) -> PathBuf {
    let name = path.file_name().map(|n| n.to_string_lossy().into_owned()).unwrap_or_default();
    let serial = SERIAL.fetch_add(1, Ordering::Relaxed);
    folder_of(path).join(format!(".{name}.sura-{}-{serial}.tmp", std::process::id()))
}

fn link_unnamed(file: &File, to: &Path) -> std::io::Result<()> {
    use std::os::unix::ffi::OsStrExt;
    let from = std::ffi::CString::new(format!("/proc/self/fd/{}", file.as_raw_fd())).expect("no NUL in a number");
    let to = std::ffi::CString::new(to.as_os_str().as_bytes())
        .map_err(|_| std::io::Error::new(ErrorKind::InvalidInput, "NUL in the path"))?;
    // SAFETY: both are valid NUL-terminated strings that outlive the call.
    let rc =
        unsafe { libc::linkat(libc::AT_FDCWD, from.as_ptr(), libc::AT_FDCWD, to.as_ptr(), libc::AT_SYMLINK_FOLLOW) };
    if rc == 0 {
        Ok(())
    } else {
        Err(std::io::Error::last_os_error())
    }
}

// Where a write to a path lands, and the mode of the file it replaces
struct Target {
    path: PathBuf,
    mode: Option<u32>,
}

// A link is followed to the file it names, so the write lands there and the
// link stays a link. A read-only target is refused for root too, who could
// write it all the same.
fn target_of(path: &Path) -> Result<Target> {
    use std::os::unix::fs::{FileTypeExt, PermissionsExt};
    let meta = match std::fs::symlink_metadata(path) {
        Ok(m) => m,
        Err(e) if e.kind() == ErrorKind::NotFound => return Ok(Target { path: path.to_path_buf(), mode: None }),
        Err(e) => bail!("cannot write {}: {e}", path.display()),
    };

    // Links
    let (at, meta, it_is) = if meta.file_type().is_symlink() {
        let real = match std::fs::canonicalize(path) {
            Ok(r) => r,
            Err(e) if e.kind() == ErrorKind::NotFound => {
                let to = std::fs::read_link(path).map(|t| t.display().to_string()).unwrap_or_else(|_| "?".into());
                bail!("cannot write {}: it is a link to {to}, which leads to no file", path.display());
            }
            Err(e) => bail!("cannot write {}: {e}", path.display()),
        };
        let meta = std::fs::metadata(&real).map_err(|e| anyhow!("cannot write {}: {e}", path.display()))?;
        let it_is = format!("it links to {}, which is", real.display());
        (real, meta, it_is)
    } else {
        (path.to_path_buf(), meta, "it is".to_string())
    };

    // Regular and writable
    let t = meta.file_type();
    if t.is_dir() {
        bail!("cannot write {}: {it_is} a folder", path.display());
    }
    if !t.is_file() {
        let kind = if t.is_fifo() {
            "a FIFO"
        } else if t.is_char_device() {
            "a character device"
        } else if t.is_block_device() {
            "a block device"
        } else if t.is_socket() {
            "a socket"
        } else {
            "something"
        };
        bail!("cannot write {}: {it_is} {kind}, not a regular file", path.display());
    }
    let mode = meta.permissions().mode() & 0o7777;
    if meta.permissions().readonly() {
        bail!("cannot write {}: {it_is} read-only (mode {mode:04o})", path.display());
    }
    Ok(Target { path: at, mode: Some(mode) })
}

/// Writes `bytes` to `path` whole or not at all. A run killed during the write
/// leaves no file, and one killed between the link and the rename leaves a
/// hidden `.NAME.sura-PID-N.tmp`.
///
/// A link is written at the file it names (the link stays); a dangling link,
/// a folder, a FIFO, device or socket and a read-only file are refused. The
/// new file takes the mode of the one it replaces.
pub fn write_whole(path: &Path, bytes: &[u8]) -> Result<()> {
    use std::os::unix::fs::PermissionsExt;
    let fail = |e: std::io::Error| anyhow!("cannot write {}: {e}", path.display());
    let target = target_of(path)?;
    let dir = folder_of(&target.path);
    let temp = temp_name(&target.path);
    let keep_mode = |f: &File| match target.mode {
        Some(m) => f.set_permissions(std::fs::Permissions::from_mode(m)),
        None => Ok(()),
    };

    // Unnamed file, linked under a temporary name
    match unnamed_in(&dir) {
        Ok(mut file) => {
            file.write_all(bytes).and_then(|_| keep_mode(&file)).map_err(fail)?;
            link_unnamed(&file, &temp).map_err(fail)?;
        }
        // A file system without O_TMPFILE: a named file, removed on failure.
        Err(e) if lacks_tmpfile(&e) => {
            let res = File::create(&temp).and_then(|mut f| f.write_all(bytes).and_then(|_| keep_mode(&f)));
            if let Err(e) = res {
                let _ = std::fs::remove_file(&temp);
                return Err(fail(e));
            }
        }
        Err(e) => return Err(fail(e)),
    }

    // Rename over the target
    if let Err(e) = std::fs::rename(&temp, &target.path) {
        let _ = std::fs::remove_file(&temp);
        return Err(fail(e));
    }
    Ok(())
}

/// Fails, naming `path`, unless write_whole could write there. Leaves nothing
/// behind.
pub fn check_writable(path: &Path) -> Result<()> {
    let target = target_of(path)?;
    let dir = folder_of(&target.path);
    if !dir.is_dir() {
        bail!("cannot write {}: {} is no folder", path.display(), dir.display());
    }
    match unnamed_in(&dir) {
        Ok(_) => Ok(()),
        Err(e) if lacks_tmpfile(&e) => {
            let probe = temp_name(&target.path);
            let res = File::create(&probe);
            let _ = std::fs::remove_file(&probe);
            res.map(|_| ()).map_err(|e| anyhow!("cannot write {}: {e}", path.display()))
        }
        Err(e) => bail!("cannot write {}: {e}", path.display()),
    }
}

/// As check_writable, for a file whose folders the run makes: the nearest
/// folder that exists must take new entries, and no part of the path may be a
/// file.
pub fn check_creatable(path: &Path) -> Result<()> {
    let mut missing = PathBuf::new();
    let mut at = folder_of(path);
    loop {
        if at.is_dir() {
            break;
        }
        if at.exists() {
            bail!("cannot write {}: {} is a file, not a folder", path.display(), at.display());
        }
        missing = at.clone();
        at = folder_of(&at);
    }
    if missing.as_os_str().is_empty() {
        check_writable(path)
    } else {
        check_writable(&missing).map_err(|e| anyhow!("cannot write {}: {e:#}", path.display()))
    }
}

/// The folder, made where missing. A file on the way (`--run-dir afile`) is
/// named as such, not as "File exists".
pub fn make_folder(dir: &Path) -> Result<()> {
    let Err(e) = std::fs::create_dir_all(dir) else { return Ok(()) };
    let blocking = dir.ancestors().find(|a| !a.as_os_str().is_empty() && a.symlink_metadata().is_ok() && !a.is_dir());
    if let Some(at) = blocking {
        let what = if at.exists() { "a file, not a folder" } else { "a link that leads nowhere" };
        if at == dir {
            bail!("cannot make folder {}: it is {what}", dir.display());
        }
        bail!("cannot make folder {}: {} is {what}", dir.display(), at.display());
    }
    Err(e).with_context(|| format!("cannot make folder {}", dir.display()))
}

/// Holds a run folder for one run: a second sura run that claims the same
/// folder fails while this one lives. The lock goes with the process, so a
/// killed run leaves no stale claim.
#[derive(Debug)]
pub struct RunLock {
    _file: File,
}

pub const LOCK_FILE: &str = "sura.lock";

/// The lock file holds the claiming command and pid, for the refusal message.
pub fn claim_run_folder(dir: &Path, what: &str) -> Result<RunLock> {
    make_folder(dir)?;
    let path = dir.join(LOCK_FILE);
    let mut file = OpenOptions::new()
        .read(true)
        .write(true)
        .create(true)
        .truncate(false)
        .open(&path)
        .with_context(|| format!("cannot open {}", path.display()))?;
    match file.try_lock() {
        Ok(()) => {}
        Err(std::fs::TryLockError::WouldBlock) => {
            let mut holder = String::new();
            let _ = file.read_to_string(&mut holder);
            let holder = holder.trim();
            let holder = if holder.is_empty() { "another sura run".to_string() } else { holder.to_string() };
            bail!(
                "run folder {} is in use by {holder}: two runs in one folder overwrite each other's files; give this run a folder of its own",
                dir.display()
            );
        }
        Err(std::fs::TryLockError::Error(e)) => bail!("cannot lock {}: {e}", path.display()),
    }
    file.set_len(0)
        .and_then(|_| file.write_all(format!("sura {what} (pid {})\n", std::process::id()).as_bytes()))
        .with_context(|| format!("cannot write {}", path.display()))?;
    Ok(RunLock { _file: file })
}

/// The child gets SIGKILL when this thread ends, so a killed run leaves no
/// klayout or ngspice behind. Spawn and wait in one thread, because the signal
/// follows the thread that spawned the child.
pub fn dies_with_parent(cmd: &mut Command) {
    let parent = std::process::id() as libc::pid_t;
    // SAFETY: prctl and getppid are async-signal-safe, and the closure
    // allocates nothing.
    unsafe {
        cmd.pre_exec(move || {
            if libc::prctl(libc::PR_SET_PDEATHSIG, libc::SIGKILL as libc::c_ulong, 0, 0, 0) != 0 {
                return Err(std::io::Error::last_os_error());
            }
            // The parent died before the prctl took hold.
            if libc::getppid() != parent {
                return Err(std::io::Error::from_raw_os_error(libc::ESRCH));
            }
            Ok(())
        });
    }
}

/// Prints to stdout. A reader that has gone away (`sura size | head -1`) ends
/// the printing, not the run; any other write error fails it.
pub fn say(text: &str) -> Result<()> {
    static GONE: AtomicBool = AtomicBool::new(false);
    if GONE.load(Ordering::Relaxed) {
        return Ok(());
    }
    let mut out = std::io::stdout().lock();
    match out.write_all(text.as_bytes()).and_then(|_| out.flush()) {
        Ok(()) => Ok(()),
        Err(e) if e.kind() == ErrorKind::BrokenPipe => {
            GONE.store(true, Ordering::Relaxed);
            Ok(())
        }
        Err(e) => Err(anyhow!("cannot write to stdout: {e}")),
    }
}

/// The ngspice runs at once: as given, or the machine's cores.
pub fn workers_or_cores(workers: Option<usize>) -> usize {
    workers.unwrap_or_else(|| std::thread::available_parallelism().map_or(1, |n| n.get()))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn leftovers(dir: &Path) -> Vec<String> {
        std::fs::read_dir(dir)
            .unwrap()
            .map(|e| e.unwrap().file_name().to_string_lossy().into_owned())
            .filter(|n| n.contains("sura-") || n.ends_with(".part"))
            .collect()
    }

    #[test]
    fn a_whole_write_replaces_the_file() {
        let tmp = tempfile::tempdir().unwrap();
        let p = tmp.path().join("a.toml");
        std::fs::write(&p, "old").unwrap();
        write_whole(&p, b"new").unwrap();
        assert_eq!(std::fs::read_to_string(&p).unwrap(), "new");
        assert!(leftovers(tmp.path()).is_empty());
    }

    #[test]
    fn a_failed_write_names_the_file_and_leaves_nothing() {
        let tmp = tempfile::tempdir().unwrap();
        // Target a folder
        let d = tmp.path().join("sub");
        std::fs::create_dir(&d).unwrap();
        let e = format!("{:#}", write_whole(&d, b"x").unwrap_err());
        assert!(e.contains(&d.display().to_string()) && e.contains("folder"), "{e}");
        // Target in a missing folder
        let p = tmp.path().join("nosuch/a.toml");
        let e = format!("{:#}", write_whole(&p, b"x").unwrap_err());
        assert!(e.contains(&p.display().to_string()), "{e}");
        // A non-empty folder is refused as well, before any data is written.
        let full = tmp.path().join("full");
        std::fs::create_dir(&full).unwrap();
        std::fs::write(full.join("x"), "x").unwrap();
        assert!(write_whole(&full, b"x").is_err());
        assert!(leftovers(tmp.path()).is_empty(), "{:?}", leftovers(tmp.path()));
    }

    #[test]
    fn writable_checks_name_the_path() {
        let tmp = tempfile::tempdir().unwrap();
        check_writable(&tmp.path().join("new.toml")).unwrap();
        let e = format!("{:#}", check_writable(&tmp.path().join("nosuch/new.toml")).unwrap_err());
        assert!(e.contains("nosuch/new.toml"), "{e}");
        check_creatable(&tmp.path().join("a/b/new.toml")).unwrap();
        std::fs::write(tmp.path().join("file"), "").unwrap();
        let e = format!("{:#}", check_creatable(&tmp.path().join("file/b/new.toml")).unwrap_err());
        assert!(e.contains("is a file"), "{e}");
        assert!(leftovers(tmp.path()).is_empty());
    }

    fn mkfifo(path: &Path) {
        use std::os::unix::ffi::OsStrExt;
        let c = std::ffi::CString::new(path.as_os_str().as_bytes()).unwrap();
        // SAFETY: a valid NUL-terminated path that outlives the call.
        assert_eq!(unsafe { libc::mkfifo(c.as_ptr(), 0o644) }, 0, "{}", std::io::Error::last_os_error());
    }

    fn mode(path: &Path) -> u32 {
        use std::os::unix::fs::PermissionsExt;
        std::fs::metadata(path).unwrap().permissions().mode() & 0o7777
    }

    fn set_mode(path: &Path, mode: u32) {
        use std::os::unix::fs::PermissionsExt;
        std::fs::set_permissions(path, std::fs::Permissions::from_mode(mode)).unwrap();
    }

    /// link/a.toml -> ../real/a.toml
    #[test]
    fn a_link_is_written_at_the_file_it_names() {
        let tmp = tempfile::tempdir().unwrap();
        let (real, link) = (tmp.path().join("real"), tmp.path().join("link"));
        std::fs::create_dir(&real).unwrap();
        std::fs::create_dir(&link).unwrap();
        std::fs::write(real.join("a.toml"), "old").unwrap();
        let p = link.join("a.toml");
        std::os::unix::fs::symlink("../real/a.toml", &p).unwrap();
        check_writable(&p).unwrap();
        write_whole(&p, b"new").unwrap();
        assert!(std::fs::symlink_metadata(&p).unwrap().file_type().is_symlink(), "the link became a file");
        assert_eq!(std::fs::read_link(&p).unwrap(), Path::new("../real/a.toml"));
        assert_eq!(std::fs::read_to_string(real.join("a.toml")).unwrap(), "new");
        // A link to a link
        let twice = tmp.path().join("twice.toml");
        std::os::unix::fs::symlink(&p, &twice).unwrap();
        write_whole(&twice, b"newer").unwrap();
        assert!(std::fs::symlink_metadata(&twice).unwrap().file_type().is_symlink());
        assert_eq!(std::fs::read_to_string(real.join("a.toml")).unwrap(), "newer");
        assert!(leftovers(&real).is_empty() && leftovers(&link).is_empty() && leftovers(tmp.path()).is_empty());
    }

    #[test]
    fn a_dangling_link_is_refused_by_its_name() {
        let tmp = tempfile::tempdir().unwrap();
        let p = tmp.path().join("a.toml");
        std::os::unix::fs::symlink("gone.toml", &p).unwrap();
        for e in [check_writable(&p).unwrap_err(), write_whole(&p, b"x").unwrap_err()] {
            let e = format!("{e:#}");
            assert!(e.contains(&p.display().to_string()) && e.contains("gone.toml"), "{e}");
        }
        assert!(!tmp.path().join("gone.toml").exists());
        assert!(std::fs::symlink_metadata(&p).unwrap().file_type().is_symlink());
        assert!(leftovers(tmp.path()).is_empty());
    }

    /// The FIFO stands for every device: no test writes at one.
    #[test]
    fn a_target_that_is_no_regular_file_is_refused() {
        let tmp = tempfile::tempdir().unwrap();
        let fifo = tmp.path().join("fifo");
        mkfifo(&fifo);
        let link = tmp.path().join("tofifo");
        std::os::unix::fs::symlink(&fifo, &link).unwrap();
        for p in [&fifo, &link] {
            for e in [check_writable(p).unwrap_err(), write_whole(p, b"x").unwrap_err()] {
                let e = format!("{e:#}");
                assert!(e.contains(&p.display().to_string()) && e.contains("not a regular file"), "{e}");
            }
        }
        use std::os::unix::fs::FileTypeExt;
        assert!(std::fs::metadata(&fifo).unwrap().file_type().is_fifo());
        assert!(std::fs::symlink_metadata(&link).unwrap().file_type().is_symlink());
        assert!(leftovers(tmp.path()).is_empty());
    }

    /// Refused for root too
    #[test]
    fn a_read_only_target_is_refused() {
        let tmp = tempfile::tempdir().unwrap();
        let p = tmp.path().join("a.toml");
        std::fs::write(&p, "old").unwrap();
        set_mode(&p, 0o444);
        let link = tmp.path().join("link.toml");
        std::os::unix::fs::symlink(&p, &link).unwrap();
        for q in [&p, &link] {
            for e in [check_writable(q).unwrap_err(), write_whole(q, b"new").unwrap_err()] {
                let e = format!("{e:#}");
                assert!(e.contains(&q.display().to_string()) && e.contains("read-only"), "{e}");
            }
        }
        assert_eq!(std::fs::read_to_string(&p).unwrap(), "old");
        assert_eq!(mode(&p), 0o444);
        assert!(leftovers(tmp.path()).is_empty());
    }

    #[test]
    fn a_replaced_file_keeps_its_mode() {
        let tmp = tempfile::tempdir().unwrap();
        for m in [0o600, 0o640, 0o664] {
            let p = tmp.path().join(format!("a{m:o}.toml"));
            std::fs::write(&p, "old").unwrap();
            set_mode(&p, m);
            write_whole(&p, b"new").unwrap();
            assert_eq!(std::fs::read_to_string(&p).unwrap(), "new");
            assert_eq!(mode(&p), m, "mode {m:o} became {:o}", mode(&p));
        }
        assert!(leftovers(tmp.path()).is_empty());
    }

    #[test]
    fn a_folder_where_a_file_is_names_the_file() {
        let tmp = tempfile::tempdir().unwrap();
        let f = tmp.path().join("afile");
        std::fs::write(&f, "").unwrap();
        let e = format!("{:#}", make_folder(&f).unwrap_err());
        assert!(e.contains(&f.display().to_string()) && e.contains("it is a file, not a folder"), "{e}");
        let below = f.join("runs/x");
        let e = format!("{:#}", make_folder(&below).unwrap_err());
        assert!(
            e.contains(&below.display().to_string()) && e.contains(&format!("{} is a file, not a folder", f.display())),
            "{e}"
        );
        make_folder(&tmp.path().join("a/b")).unwrap();
        assert!(tmp.path().join("a/b").is_dir());
    }

    #[test]
    fn a_claimed_run_folder_is_refused_until_released() {
        let tmp = tempfile::tempdir().unwrap();
        let first = claim_run_folder(tmp.path(), "sweep").unwrap();
        let e = format!("{:#}", claim_run_folder(tmp.path(), "sweep").unwrap_err());
        assert!(e.contains("is in use by sura sweep (pid"), "{e}");
        drop(first);
        claim_run_folder(tmp.path(), "sweep").unwrap();
    }
}
