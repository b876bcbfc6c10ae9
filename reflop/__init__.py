"""Characterisation and prediction of resized sky130_fd_sc_hd sequential cells."""

__version__ = "0.1.0"


def commit():
    """Short hash of the checkout's HEAD, or "unknown" outside a git checkout."""
    import subprocess

    try:
        run = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                             cwd=__path__[0])
    except OSError:
        return "unknown"
    return run.stdout.strip() or "unknown"
