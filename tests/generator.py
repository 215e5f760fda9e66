"""tools/gen_benches.py loaded as a module, for the tests of its benches' checks."""
import importlib.util
import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("gen_benches", ROOT / "tools" / "gen_benches.py")
gb = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(gb)
