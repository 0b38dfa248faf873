from pathlib import Path

from duplex.model import Corner

ROOT = Path(__file__).resolve().parent.parent
SYNTHETIC = ROOT / "tests" / "cases" / "corner_synthetic.json"


def corner_file(name):
    """The block benches' parameters for a corner, or the synthetic corner while they are missing."""
    path = ROOT / "duplex" / "data" / f"{name}.json"
    return path if path.exists() else SYNTHETIC


def load_corner(path):
    corner = Corner.load(path)
    resolved = Path(path).resolve()
    corner.path = str(resolved.relative_to(ROOT)) if resolved.is_relative_to(ROOT) else str(resolved)
    return corner
