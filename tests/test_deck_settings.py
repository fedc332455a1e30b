import dataclasses
import unittest
from unittest import mock

import numpy as np

from zulu_finnet import bench, netlist, plan, pool, stages
from zulu_finnet.arcs import clock_gate_enable, clock_to_output, min_pulse_width, pin_capacitance, setup_hold
from zulu_finnet.bench import FF, PS
from zulu_finnet.cells import CELLS
from zulu_finnet.device import veriloga

from tests.scratch import ScratchBuild

CELL = "DFFHQNx1_ASAP7_75t_R"
GATE_CELL = "ICGx3_ASAP7_75t_R"
CORNERS = ("tt", "ss", "ff")
DELAY_SLEW = 10 * PS
DELAY_LOAD = 0.72 * FF
# Above the setup of every corner at 5 ps slews (10.75 ps at tt), so that the output always moves.
SETUP_OFFSET = 20 * PS
SETUP_SLEW = 5 * PS
# A high CLK pulse well over its least width at 5 ps (36.5 ps at tt).
PULSE_WIDTH = 60 * PS
PULSE_SLEW = 5 * PS


def saving_all(build):
    """transient_job with every node saved, whatever its caller asks."""
    def job(*args, **kwargs):
        return build(*args, **{**kwargs, "save_kept": False})
    return job


def saved_vectors(deck):
    lines = [line.split() for line in deck.splitlines() if line.split()[:1] == ["save"]]
    if len(lines) != 1:
        raise AssertionError(f"{len(lines)} save lines in the deck")
    return lines[0][1:]


def options(deck):
    lines = [line.split() for line in deck.splitlines() if line.split()[:1] == [".options"]]
    if len(lines) != 1:
        raise AssertionError(f"{len(lines)} options lines in the deck")
    return lines[0][1:]


def setup_case(spec):
    return next(case for case in setup_hold.cases(spec) if case[2].startswith("setup") and case[3])


def pulse_case(spec):
    return next(case for case in min_pulse_width.cases(spec) if case.high)


# DECK TEXT
class DeckText(ScratchBuild):
    @classmethod
    def setUpClass(cls):
        super().setUpClass()
        for cell in (CELL, GATE_CELL):
            netlist.write(cls.kit, cell, "tt", "bsimcmg")
        cls.cm = bench.cell_model(cls.kit, CELL, "tt", "bsimcmg")
        cls.gate = bench.cell_model(cls.kit, GATE_CELL, "tt", "bsimcmg")
        cls.load = setup_hold.load_of(cls.kit.header("tt"))

    def benches(self, cm):
        """One job of each bench kind of DFFHQNx1 on `cm`, by name."""
        spec = CELLS[CELL]
        return {
            "delay": clock_to_output.job(cm, DELAY_SLEW, DELAY_LOAD),
            "setup": setup_hold.job(cm, spec, setup_case(spec), SETUP_OFFSET, SETUP_SLEW, SETUP_SLEW, self.load),
            "pulse width": min_pulse_width.job(cm, spec, pulse_case(spec), PULSE_WIDTH, PULSE_SLEW, self.load),
            "pin capacitance": pin_capacitance.job(cm, "CLK", True, {"D": 0.0}),
        }

    def test_ann_decks_hold_no_noopiter(self):
        # Only the model name decides, so the BSIM-CMG netlist stands in for the ANN's here.
        ann = dataclasses.replace(self.cm, model="ann")
        for name, job in self.benches(ann).items():
            with self.subTest(bench=name):
                for deck in (job.deck, job.retry):
                    self.assertNotIn("noopiter", deck)
                    self.assertEqual(options(deck)[0], "klu")
        capacitance = self.benches(ann)["pin capacitance"]
        self.assertIn("\noptran 1 1 1 10p 1n 0\n", capacitance.deck)
        self.assertEqual(options(capacitance.retry), ["klu", "rshunt=1e+12"])

    def test_bsimcmg_decks_and_retries_hold_noopiter(self):
        for name, job in self.benches(self.cm).items():
            with self.subTest(bench=name):
                self.assertEqual(options(job.deck), ["klu", "noopiter"])
                self.assertEqual(options(job.retry)[:2], ["klu", "noopiter"])
        capacitance = self.benches(self.cm)["pin capacitance"]
        self.assertEqual(options(capacitance.retry), ["klu", "noopiter", "rshunt=1e+12"])
        # optran's first flag would set noopiter off again.
        self.assertIn("\noptran 0 1 1 10p 1n 0\n", capacitance.deck)
        self.assertIn("\noptran 0 1 1 10p 1n 0\n", capacitance.retry)

    def test_constraint_benches_save_their_kept_vectors(self):
        spec = CELLS[GATE_CELL]
        gate_case = setup_case(spec)
        jobs = dict(self.benches(self.cm))
        jobs["clock gate enable"] = clock_gate_enable.job(self.gate, spec, gate_case, SETUP_OFFSET, SETUP_SLEW,
                                                          SETUP_SLEW, self.load)
        for name in ("setup", "pulse width", "clock gate enable"):
            job = jobs[name]
            with self.subTest(bench=name):
                self.assertEqual(job.keep[0], "time")
                self.assertEqual(saved_vectors(job.deck), list(job.keep[1:]))
                self.assertEqual(saved_vectors(job.retry), list(job.keep[1:]))
        self.assertIn(clock_gate_enable.state_vector(spec), saved_vectors(jobs["clock gate enable"].deck))
        self.assertEqual(clock_gate_enable.state_vector(spec), "v(xdut.n_m3_d)")

    def test_delay_benches_save_all(self):
        jobs = self.benches(self.cm)
        for name in ("delay", "pin capacitance"):
            with self.subTest(bench=name):
                self.assertEqual(saved_vectors(jobs[name].deck), ["all"])
                self.assertEqual(saved_vectors(jobs[name].retry), ["all"])

    def test_both_ways_differ_only_in_the_setting(self):
        spec = CELLS[CELL]
        args = (self.cm, spec, setup_case(spec), SETUP_OFFSET, SETUP_SLEW, SETUP_SLEW, self.load)
        kept = setup_hold.job(*args)
        with mock.patch.object(bench, "transient_job", saving_all(bench.transient_job)):
            every = setup_hold.job(*args)
        self.assertEqual(kept.deck.replace(f"\nsave {' '.join(kept.keep[1:])}\n", "\nsave all\n"), every.deck)
        with mock.patch.object(bench, "NOOPITER_MODELS", ()):
            plain = clock_to_output.job(self.cm, DELAY_SLEW, DELAY_LOAD)
        skipped = clock_to_output.job(self.cm, DELAY_SLEW, DELAY_LOAD)
        self.assertEqual(skipped.deck.replace("\n.options klu noopiter\n", "\n.options klu\n"), plain.deck)


# SIMULATED BOTH WAYS
class NoopiterBothWays(ScratchBuild):
    @classmethod
    def setUpClass(cls):
        super().setUpClass()
        cls.models = {}
        for corner in CORNERS:
            netlist.write(cls.kit, CELL, corner, "bsimcmg")
            cls.models[corner] = bench.cell_model(cls.kit, CELL, corner, "bsimcmg")

    def test_delay_figures_unchanged(self):
        jobs = []
        for corner in CORNERS:
            cm = self.models[corner]
            with mock.patch.object(bench, "NOOPITER_MODELS", ()):
                plain = clock_to_output.job(cm, DELAY_SLEW, DELAY_LOAD)
            skipped = clock_to_output.job(cm, DELAY_SLEW, DELAY_LOAD)
            self.assertIn("noopiter", skipped.deck)
            self.assertNotIn("noopiter", plain.deck)
            jobs += [skipped, plain]
        results = pool.run_all(jobs)
        for n, corner in enumerate(CORNERS):
            skipped, plain = results[2 * n:2 * n + 2]
            cm = self.models[corner]
            with self.subTest(corner=corner):
                figures = clock_to_output.measure_point(cm, skipped, DELAY_SLEW, DELAY_LOAD)
                self.assertEqual(figures, clock_to_output.measure_point(cm, plain, DELAY_SLEW, DELAY_LOAD))
                self.assertTrue(np.array_equal(skipped["tran.raw"].values, plain["tran.raw"].values))


class SavedVectorsBothWays(ScratchBuild):
    """Setup and pulse-width benches of DFFHQNx1 on BSIM-CMG at each corner and on the ANN at tt."""

    @classmethod
    def setUpClass(cls):
        super().setUpClass()
        build = pool.BUILD
        patch = mock.patch.object(bench, "BUILD", build)
        patch.start()
        cls.patches.append(patch)
        cls.models = {}
        for corner in CORNERS:
            netlist.write(cls.kit, CELL, corner, "bsimcmg")
            cls.models["bsimcmg", corner] = bench.cell_model(cls.kit, CELL, corner, "bsimcmg")

        # ANN modules of the cell, compiled here because the unit tests run before any stage builds them
        text = netlist.write(cls.kit, CELL, "tt", "ann", stages.thresholds("tt")).read_text()
        named = {device_class.name: stages.committed_network(device_class) for device_class in plan.classes(("tt",))
                 if f" {veriloga.class_module(device_class.polarity, device_class.flavour, 'tt')} " in text}
        stages.export_classes(named, build / "va")
        cls.models["ann", "tt"] = bench.cell_model(cls.kit, CELL, "tt", "ann")
        cls.spec = CELLS[CELL]

    def both_ways(self, build):
        """(model, corner, args, saved result, every-node result) of each model and corner, `build` giving
        the job and its arguments."""
        keys, jobs = [], []
        for (model, corner), cm in self.models.items():
            args = build(cm)
            kept = args[0](*args[1:])
            with mock.patch.object(bench, "transient_job", saving_all(bench.transient_job)):
                every = args[0](*args[1:])
            self.assertEqual(saved_vectors(every.deck), ["all"])
            self.assertNotEqual(saved_vectors(kept.deck), ["all"])
            keys.append((model, corner, args[1:]))
            jobs += [kept, every]
        results = pool.run_all(jobs)
        return [(*key, results[2 * n], results[2 * n + 1]) for n, key in enumerate(keys)]

    def same_vectors(self, kept, every):
        kept, every = kept["tran.raw"], every["tran.raw"]
        self.assertEqual(kept.names, every.names)
        for name in kept.names:
            self.assertTrue(np.array_equal(kept[name], every[name]), f"{name} differs")

    def test_setup_bench(self):
        case = setup_case(self.spec)

        def build(cm):
            load = setup_hold.load_of(self.kit.header(cm.corner))
            return setup_hold.job, cm, self.spec, case, SETUP_OFFSET, SETUP_SLEW, SETUP_SLEW, load

        for model, corner, (cm, spec, case, *point), kept, every in self.both_ways(build):
            with self.subTest(model=model, corner=corner):
                delay = setup_hold.clock_delay(cm, spec, case, kept, *point)
                self.assertIsNotNone(delay)
                self.assertEqual(delay, setup_hold.clock_delay(cm, spec, case, every, *point))
                self.same_vectors(kept, every)

    def test_pulse_width_bench(self):
        case = pulse_case(self.spec)

        def build(cm):
            load = setup_hold.load_of(self.kit.header(cm.corner))
            return min_pulse_width.job, cm, self.spec, case, PULSE_WIDTH, PULSE_SLEW, load

        for model, corner, (cm, spec, case, *point), kept, every in self.both_ways(build):
            with self.subTest(model=model, corner=corner):
                delay = min_pulse_width.response(cm, spec, case, kept, *point)
                self.assertIsNotNone(delay)
                self.assertEqual(delay, min_pulse_width.response(cm, spec, case, every, *point))
                self.same_vectors(kept, every)


if __name__ == "__main__":
    unittest.main()
