"""whittle-pads: generator of output channels for off-chip capacitive transducers on IHP SG13G2."""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"


def import_entry(spec: str):
    """'package.module:function' -> the function, or None while that whittle module (or one it
    needs) does not exist yet. Any other import error is a bug and is raised."""
    import importlib
    mod, fn = spec.split(":")
    try:
        module = importlib.import_module(mod)
    except ModuleNotFoundError as exc:
        if exc.name and exc.name.startswith("whittle"):
            return None
        raise
    return getattr(module, fn, None)
