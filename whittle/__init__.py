"""whittle-pads: generator of output channels for off-chip capacitive transducers on IHP SG13G2."""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
