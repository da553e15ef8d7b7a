import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def script(path):
    """A script of the project that is not in a package, loaded from its path below the root."""
    spec = importlib.util.spec_from_file_location(Path(path).stem, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
