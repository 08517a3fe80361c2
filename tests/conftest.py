# ------------------------------------------------------------------------
# conftest.py  import paths and interpreter for the test suite
# ------------------------------------------------------------------------
import os
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent

for folder in (HERE.parent, HERE):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

# Bench commands started by signoff call python3 from PATH. Inside a virtual
# environment that must be the environment's own, which holds the packages.
if sys.prefix != sys.base_prefix:
    bin_folder = str(pathlib.Path(sys.executable).parent)
    if os.environ.get("PATH", "").split(os.pathsep)[0] != bin_folder:
        os.environ["PATH"] = os.pathsep.join([bin_folder, os.environ.get("PATH", "")])


def kit_header(folder, corner, vdd):
    """A model header for one of the kit's corners at 27 C; fails without the kit."""
    import pytest

    pdk_root = os.environ.get("PDK_ROOT")
    library = pathlib.Path(pdk_root or "", "sky130A/libs.tech/combined/sky130.lib.spice")
    if not pdk_root or not library.is_file():
        pytest.fail(f"no SKY130 model library under PDK_ROOT = {pdk_root!r}")
    path = pathlib.Path(folder) / "header.spice"
    path.write_text(f"* {corner}\n.lib {library} {corner}\n.temp 27\n.param vdd={vdd}\n")
    return path
