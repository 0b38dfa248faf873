from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SYNTHETIC = ROOT / "tests" / "cases" / "corner_synthetic.json"

try:
    from duplex.model import Corner
except ImportError:
    from tb.stand_in_model import Corner


def corner_file(name):
    """The block benches' parameters for a corner, or the synthetic corner while they are missing."""
    path = ROOT / "duplex" / "data" / f"{name}.json"
    return path if path.exists() else SYNTHETIC


def load_corner(path):
    corner = Corner.load(str(path))
    corner.path = str(Path(path).resolve().relative_to(ROOT)) if Path(path).resolve().is_relative_to(ROOT) else str(path)
    return corner
