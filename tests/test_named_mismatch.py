"""Tests of named mismatch draws, on a small schematic, its extraction and a kit in the kit's form."""

import io
import math
import os
import random
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))

import named_mismatch  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "named_mismatch")
KIT = os.path.join(CASES, "kit")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def draw_netlist(name, deck="deck.sp", seed=7):
    reference = {"stage": [parsed for _, parsed in named_mismatch.cells(
        named_mismatch.logical_lines(case("reference.spice")))["stage"]]}
    sigmas = named_mismatch.kit_sigmas(os.path.join(KIT, "sg13g2_moshv_mismatch.lib"))
    models = named_mismatch.named_models(os.path.join(KIT, "sg13g2_moshv_mod.lib"))
    text, _ = named_mismatch.apply(case(name), seed, ["stage"], reference, sigmas, models, case(deck))
    return text


def drawn_devices(text):
    """{name: (nets, {parameter: number})} of the named devices in a netlist."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) > 5 and words[5].endswith("_named"):
            parameters = dict(word.split("=") for word in words[6:])
            found[words[0]] = (words[1:5], {key: named_mismatch.number(value) for key, value in parameters.items()})
    return found


def expected(seed, name, coefficient, area_um2):
    generator = random.Random(f"{seed}/stage/{name}")
    return generator.gauss(0.0, 1.0) * coefficient / math.sqrt(area_um2)


class NamedMismatch(unittest.TestCase):
    def test_known_draw(self):
        switch = drawn_devices(draw_netlist("reference.spice"))["XS1"][1]
        self.assertAlmostEqual(switch["dvt"], expected(7, "XS1", 0.007, 0.5), places=9)
        self.assertNotAlmostEqual(switch["dvt"], 0.0, places=6)
        pair = drawn_devices(draw_netlist("reference.spice"))["XM1"][1]
        self.assertAlmostEqual(pair["dvt"], expected(7, "XM1", 0.0045, 10.0), places=9)

    def test_same_draw_in_the_extraction(self):
        schematic = drawn_devices(draw_netlist("reference.spice"))
        extracted = drawn_devices(draw_netlist("extracted.spice"))
        self.assertAlmostEqual(extracted["X3"][1]["dvt"], schematic["XS1"][1]["dvt"], places=12)
        self.assertAlmostEqual(extracted["X3"][1]["l"], schematic["XS1"][1]["l"], places=15)
        fingers = [extracted[name][1] for name in ("X0", "X1", "X4", "X5")]
        for parent in ("XM1", "XM2"):
            own = [finger for finger in fingers if finger["dvt"] == schematic[parent][1]["dvt"]]
            self.assertEqual(len(own), 2, parent)
            self.assertAlmostEqual(sum(finger["w"] for finger in own), schematic[parent][1]["w"], delta=1e-14)
            self.assertAlmostEqual(own[0]["fuo"], schematic[parent][1]["fuo"], places=8)
        self.assertNotEqual(schematic["XM1"][1]["dvt"], schematic["XM2"][1]["dvt"])

    def test_seed_and_name_set_the_draw(self):
        first = drawn_devices(draw_netlist("reference.spice", seed=7))
        other = drawn_devices(draw_netlist("reference.spice", seed=8))
        self.assertNotEqual(first["XS1"][1]["dvt"], other["XS1"][1]["dvt"])

    def test_dummy_keeps_the_kit_device(self):
        text = draw_netlist("extracted.spice")
        self.assertNotIn("X2", drawn_devices(text))
        self.assertIn("X2 vdd vdd vdd vdd sg13_hv_pmos ", text)

    def test_named_models(self):
        models = named_mismatch.named_models(os.path.join(KIT, "sg13g2_moshv_mod.lib"))
        self.assertIn(".subckt sg13_hv_nmos_named d g s b", models)
        self.assertIn("dvt=0 fuo=1", models)
        self.assertNotIn("delvto=0", models)
        self.assertEqual(models.count("delvto=dvt"), 3)
        self.assertIn(os.path.join(os.path.abspath(KIT), "sg13g2_moshv_parm.lib"), models)

    def test_bad_inputs_fail(self):
        for name in ("extracted_stray.spice", "extracted_missing_finger.spice", "extracted_garbled.spice",
                     "extracted_wide_finger.spice"):
            with self.subTest(name=name), self.assertRaises(named_mismatch.MismatchError):
                draw_netlist(name)
        with self.assertRaises(named_mismatch.MismatchError):
            draw_netlist("extracted.spice", deck="deck_twice.sp")
        with self.assertRaises(named_mismatch.MismatchError):
            named_mismatch.kit_sigmas(os.path.join(CASES, "mismatch_no_dl.lib"))

    def test_command_line(self):
        with tempfile.TemporaryDirectory() as folder:
            output = os.path.join(folder, "named.spice")
            arguments = [os.path.join(CASES, "extracted.spice"), output, "--seed", "7", "--cells", "stage",
                         "--reference", "stage=" + os.path.join(CASES, "reference.spice"),
                         "--deck", os.path.join(CASES, "deck.sp"), "--kit", KIT]
            with redirect_stdout(io.StringIO()) as printed:
                self.assertEqual(named_mismatch.main(arguments), 0)
            self.assertIn("stage: 5 devices drawn with seed 7", printed.getvalue())
            with redirect_stderr(io.StringIO()):
                self.assertEqual(named_mismatch.main(arguments[:-1] + [os.path.join(folder, "nokit")]), 1)
                self.assertEqual(named_mismatch.main(arguments[:2] + ["--seed", "7", "--cells", "nokit_stage",
                                                                       "--deck", os.path.join(CASES, "deck.sp"),
                                                                       "--kit", KIT]), 1)


if __name__ == "__main__":
    unittest.main()
