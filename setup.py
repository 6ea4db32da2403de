"""Build hook: the wheel gets copies of the repository files that the commands read.

signoff/zebrabias.limits.toml is locked and stays the one source, so it is
copied at build time and never committed twice. The project itself is described
in pyproject.toml.
"""

import glob
import importlib.util
import os
import shutil

from setuptools import setup
from setuptools.command.build_py import build_py

HERE = os.path.dirname(os.path.abspath(__file__))


def shipped():
    # paths.py is loaded on its own, so the build needs none of the package's imports
    spec = importlib.util.spec_from_file_location("zebrabias_paths", os.path.join(HERE, "zebrabias", "paths.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.SHIPPED


class BuildPy(build_py):
    def run(self):
        super().run()
        # an editable install reads the checkout's own files
        if getattr(self, "editable_mode", False):
            return
        target = os.path.join(self.build_lib, "zebrabias", "data")
        # build/lib outlives a build, and a file dropped from the repository must not ride along
        if os.path.isdir(target):
            shutil.rmtree(target)
        for pattern in shipped():
            found = sorted(glob.glob(os.path.join(HERE, pattern)))
            if not found:
                raise SystemExit(f"setup.py: nothing matches {pattern}, which the wheel must carry")
            for source in found:
                destination = os.path.join(target, os.path.relpath(source, HERE))
                self.mkpath(os.path.dirname(destination))
                self.copy_file(source, destination)


setup(cmdclass={"build_py": BuildPy})
