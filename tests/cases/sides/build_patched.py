"""Builds test cells with a patched copy of layout/arrays.py: klayout -zz -r THIS -rd copy=FILE -rd names=NAME,... -rd out=FOLDER

The copy is loaded as layout.arrays before layout/build.py runs, so every other module is the project's own.
"""

import importlib.util
import os
import runpy
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
sys.path.insert(0, ROOT)

import layout  # noqa: E402

spec = importlib.util.spec_from_file_location("layout.arrays", globals()["copy"])
patched = importlib.util.module_from_spec(spec)
sys.modules["layout.arrays"] = patched
spec.loader.exec_module(patched)
layout.arrays = patched

runpy.run_path(os.path.join(ROOT, "layout", "build.py"), run_name="__main__",
               init_globals={"names": globals()["names"], "out": globals().get("out", "build/gds")})
