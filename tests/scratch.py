import os
import tempfile
import unittest
from pathlib import Path
from unittest import mock

from zulu_finnet import netlist, pool
from zulu_finnet.kit import Kit


class ScratchBuild(unittest.TestCase):
    """A test case whose ngspice runs and netlists go under a build folder of its own, with two workers."""

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        build = Path(cls.folder.name) / "build"
        cls.patches = [mock.patch.object(pool, "BUILD", build),
                       mock.patch.object(netlist, "BUILD", build),
                       mock.patch.dict(os.environ, {"ZULU_JOBS": "2"})]
        for patch in cls.patches:
            patch.start()
        cls.kit = Kit()

    @classmethod
    def tearDownClass(cls):
        for patch in reversed(cls.patches):
            patch.stop()
        cls.folder.cleanup()
