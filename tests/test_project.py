"""Checks of the project's own netlists, generated files, benches and planted faults."""
import os
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT_DEVICES = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__res_high_po"}


def cards(path):
    """The netlist's cards, continuation lines joined, comments and inline comments removed."""
    text = path.read_text().replace("\n+", " ")
    lines = [re.sub(r"\s+\$\s.*", "", line).strip() for line in text.split("\n")]
    return [line for line in lines if line and not line.startswith("*")]


def own_cells():
    return {path.stem for path in (ROOT / "circuits").glob("*.spice")}


class Netlists(unittest.TestCase):
    def test_one_block_a_file(self):
        for path in sorted((ROOT / "circuits").glob("*.spice")):
            with self.subTest(path.name):
                heads = [card.split()[1] for card in cards(path) if card.lower().startswith(".subckt")]
                self.assertEqual(heads, [path.stem])

    def test_devices(self):
        cells = own_cells()
        for path in sorted((ROOT / "circuits").glob("*.spice")):
            for card in cards(path):
                words = card.split()
                name = words[0].lower()
                if name.startswith("."):
                    continue
                with self.subTest(f"{path.name}: {words[0]}"):
                    model_name = [word for word in words if "=" not in word][-1]
                    multiple = re.search(r"(?i)(?:^|\s)m\s*=\s*(\S+)", card)
                    share = re.search(r"(?i)(?:^|\s)mult\s*=\s*(\S+)", card)
                    # A kit transistor may stand for a group of units with m, but only with mult equal to
                    # it, since the kit divides each mismatch draw by sqrt(w l mult); an own block never
                    # takes m
                    if multiple or share:
                        self.assertTrue(multiple and share and multiple.group(1) == share.group(1),
                                        "m= without an equal mult=")
                        self.assertIn("fet_01v8", model_name, "m= on something other than a kit transistor")
                    if name.startswith("c"):
                        self.assertTrue(name.startswith("cw_"), "a plain capacitor is only a wire estimate")
                        continue
                    self.assertTrue(name.startswith("x"), "only kit devices and own blocks stand in a block")
                    model = [word for word in words if "=" not in word][-1]
                    self.assertTrue(model in KIT_DEVICES or model in cells, f"{model} is neither an allowed kit device nor a block")
                    if "fet_01v8" in model:
                        for key in ("ad", "as", "pd", "ps"):
                            self.assertRegex(card, rf"\b{key}=", f"{key} missing")

    def test_generated_out_mirror_is_current(self):
        with tempfile.TemporaryDirectory() as folder:
            script = Path(folder) / "out_mirror.py"
            script.write_text((ROOT / "circuits/out_mirror.py").read_text())
            subprocess.run([sys.executable, str(script)], check=True)
            self.assertEqual((Path(folder) / "out_mirror.spice").read_text(), (ROOT / "circuits/out_mirror.spice").read_text())


class Capacitors(unittest.TestCase):
    def test_cplaced_is_the_only_mim_and_holds_5_pf(self):
        mims = [(path.stem, card) for path in sorted((ROOT / "circuits").glob("*.spice")) for card in cards(path)
                if "sky130_fd_pr__cap_mim_m3_1" in card.split()]
        self.assertEqual([cell for cell, _ in mims], ["cmult"])
        words = mims[0][1].split()
        self.assertEqual(words[1:3], ["vin", "x"])
        size = dict(word.split("=") for word in words if "=" in word)
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
        deck = [".title mim", ".param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
        deck += [f".include {kit}/continuous/{name}.spice" for name in
                 ("parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom", "models_global", "models_fet",
                  "models_bjt", "models_diodes", "models_resistors", "models_capacitors")]
        deck += [f".include {kit}/corners/tt.spice", f".include {kit}/rescap/res_typical__cap_typical.spice",
                 "vp top 0 dc 0.5 ac 1", f"xc top 0 sky130_fd_pr__cap_mim_m3_1 w={size['w']} l={size['l']}",
                 ".control", "set num_threads=1", "ac lin 1 1k 1k", "let c = -imag(i(vp))/(2*pi*1k)", "print c", ".endc", ".end"]
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "mim.sp").write_text("\n".join(deck) + "\n")
            done = subprocess.run(["ngspice", "-b", "mim.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
        found = re.search(r"^c = (\S+)", done.stdout, re.M)
        self.assertIsNotNone(found, done.stdout[-2000:] + done.stderr[-2000:])
        self.assertAlmostEqual(abs(float(found.group(1))) * 1e12, 5.0, delta=0.15)


class Benches(unittest.TestCase):
    def test_stability_opens_schematic_cmult(self):
        """benches/stability.py moves exactly the five loop gates of the schematic cmult, and nothing else."""
        sys.path.insert(0, str(ROOT / "benches"))
        from stability import opened_cmult
        names = ("gm_core", "out_mirror", "cascode_ota_n", "cascode_ota_p", "cmult")
        netlist = "\n".join((ROOT / f"circuits/{name}.spice").read_text() for name in names)
        text, note = opened_cmult(netlist)
        self.assertTrue(note.startswith("schematic: "))
        self.assertIn(".subckt cmult_open ", text)
        before = [" ".join(card.split()) for card in cards(ROOT / "circuits/cmult.spice")]
        names = {card.split()[0] for card in before}
        block = text.split(".subckt cmult_open ")[1].split("\n")[1:]
        after = [" ".join(re.sub(r"\s+\$\s.*", "", card).split()) for card in block]
        after = [card for card in after if card.split()[:1] and card.split()[0] in names - {".ends"}]
        moved = {"xgp": "xg", "frg": "fr", "fxg": "fx", "dn2s": "dn2", "dp2s": "dp2"}
        changed = [card for card in after if card not in before]
        self.assertEqual(len(changed), 4)  # xgm, xout (two gates), xotan, xotap
        for card in changed:
            self.assertIn(" ".join(moved.get(word, word) for word in card.split()), before)

    def test_every_bench_has_a_title_and_no_lib(self):
        for path in sorted((ROOT / "benches").glob("*.sp")):
            with self.subTest(path.name):
                first = path.read_text().split("\n")[0]
                self.assertTrue(first and not first.startswith((".", "*")), "a deck starts with its title line")
                self.assertNotRegex(path.read_text(), r"(?im)^\s*\.lib\s", "signoff supplies the models")


class Faults(unittest.TestCase):
    def test_patches_are_marked_and_apply(self):
        patches = sorted((ROOT / "tests/faults").glob("*.patch"))
        self.assertTrue(patches)
        for path in patches:
            with self.subTest(path.name):
                self.assertTrue(path.read_text().startswith("Deliberate test bug"))
                done = subprocess.run(["patch", "-p1", "--dry-run", "-s", "-i", str(path)], cwd=ROOT, capture_output=True, text=True)
                self.assertEqual(done.returncode, 0, done.stdout + done.stderr)


if __name__ == "__main__":
    unittest.main()
