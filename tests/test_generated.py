# ------------------------------------------------------------------------------
# test_generated.py    committed schematics equal their generators' output
# ------------------------------------------------------------------------------
import importlib.util
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "tools" / "cells"


def load(script):
    spec = importlib.util.spec_from_file_location(script.stem, script)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


class Generated(unittest.TestCase):

    def test_every_leaf_has_a_generator(self):
        leaves = {path.stem for path in (ROOT / "xschem").glob("*.sch")}
        scripts = {path.stem for path in CELLS.glob("*.py")}
        self.assertEqual(leaves - scripts, set())

    def test_schematics_match(self):
        for script in sorted(CELLS.glob("*.py")):
            if script.stem == "flash":
                continue
            with self.subTest(cell=script.stem):
                sheet = load(script).build()
                expected = sheet.text(f"tools/cells/{script.name}")
                committed = (ROOT / "xschem" / f"{script.stem}.sch").read_text()
                self.assertEqual(committed, expected)

    def test_flash_matches(self):
        committed = (ROOT / "spice" / "flash.spice").read_text()
        self.assertEqual(committed, load(CELLS / "flash.py").text())


if __name__ == "__main__":
    unittest.main()
