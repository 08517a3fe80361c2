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
