"""Logic bench helper tests"""

import os
import sys
import unittest

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import logic_bench as bench  # noqa: E402
import measure  # noqa: E402
import model_bench  # noqa: E402

PERIOD = bench.REF_PERIOD


class FakeRun:
    """Core-clock cycles of a clock at a fixed rate, as Run.cycles gives them."""

    def __init__(self, rate):
        self.rate = rate

    def cycles(self, times):
        return self.rate * np.asarray(times)


class OffsetRun(FakeRun):
    """A clock at a fixed rate that runs off it by each (start, stop, ppm) in turn."""

    def __init__(self, rate, spans):
        super().__init__(rate)
        self.spans = spans

    def cycles(self, times):
        times = np.asarray(times, dtype=float)
        extra = sum(ppm * 1e-6 * self.rate * np.clip(times - start, 0.0, stop - start)
                    for start, stop, ppm in self.spans)
        return self.rate * times + extra


class ReferenceEdges(unittest.TestCase):
    def test_plain_edges(self):
        print("logic: an undisturbed reference has the model's edges and falls half way")
        reference = bench.Reference(2e-6)
        cycles = np.arange(100)
        np.testing.assert_allclose(reference.rising[:100], model_bench.cycle_time(cycles), atol=1e-15)
        np.testing.assert_allclose(reference.falling[:100] - reference.rising[:100], PERIOD / 2, atol=1e-15)

    def test_stop_shift_and_frequency(self):
        print("logic: a stop delays one edge, a shift moves the rest, a frequency step sets the period")
        reference = bench.Reference(10e-6, [(10, "stop", 2e-6), (40, "shift", -2.5e-9),
                                            (60, "frequency", 160e6)])
        period = np.diff(reference.rising)
        self.assertAlmostEqual(period[10], PERIOD + 2e-6, delta=1e-15)
        self.assertAlmostEqual(period[40], PERIOD - 2.5e-9, delta=1e-15)
        np.testing.assert_allclose(period[[9, 11, 39, 41, 59]], PERIOD, atol=1e-15)
        np.testing.assert_allclose(period[60:80], 1 / 160e6, atol=1e-15)

        # The clock falls half a period after the edge before a stop, and half way across a short cycle
        self.assertAlmostEqual(reference.falling[10] - reference.rising[10], PERIOD / 2, delta=1e-15)
        self.assertAlmostEqual(reference.falling[40] - reference.rising[40], (PERIOD - 2.5e-9) / 2, delta=1e-15)

    def test_unknown_event(self):
        print("logic: an unknown reference event fails")
        with self.assertRaises(measure.MeasureError):
            bench.Reference(1e-6, [(3, "jump", 1e-9)])


class ProgramRows(unittest.TestCase):
    def program(self, reference):
        program = bench.Program(reference)
        program.write(12, bench.RATIO, 0x0CF0A3D7)
        program.read(20, bench.STATUS)
        return program

    def test_same_rows_as_the_model_bus(self):
        print("logic: with no reset pulse or event the program plays the model bus's rows")
        plain = model_bench.Bus()
        plain.write(12, bench.RATIO, 0x0CF0A3D7)
        plain.read(20, bench.STATUS)
        rows = self.program(bench.Reference(2e-6)).lines(60)
        self.assertEqual(rows[0], plain.lines(60)[0])
        self.assertEqual(rows[1:], plain.lines(60)[2:])

    def test_reset_pulse(self):
        print("logic: a reset pulse holds rst_n low over exactly its cycles")
        reference = bench.Reference(2e-6)
        program = self.program(reference)
        release = program.reset(30, 6)
        self.assertEqual(release, 36)
        levels = {}
        for row in program.lines(60)[1:]:
            time, rst = row.split()[:2]
            levels[reference.cycle_at(float(time)) + 1] = rst
        self.assertEqual(levels[30], "0s")
        self.assertEqual(levels[36], "1s")
        self.assertNotIn(31, levels)

    def test_rows_follow_a_stopped_reference(self):
        print("logic: after a stop each row comes 1 ns after the fall before its edge")
        reference = bench.Reference(5e-6, [(15, "stop", 1e-6)])
        program = bench.Program(reference)
        program.write(16, bench.RATIO, 0x0DAB851F)
        times = [float(row.split()[0]) for row in program.lines(40)[1:]]
        self.assertIn(round(reference.falling[15] + 1e-9, 15), [round(time, 15) for time in times])
        self.assertLess(times[-1], reference.rising[18])

    def test_operation_inside_a_reset(self):
        print("logic: a reset over a bus operation fails")
        program = self.program(bench.Reference(2e-6))
        with self.assertRaises(measure.MeasureError):
            program.reset(19)


class CoreClockError(unittest.TestCase):
    def test_sign_and_size(self):
        print("logic: a core clock 250 ppm fast and one 250 ppm slow read +250 and -250 ppm")
        program = bench.Program(bench.Reference(5e-6))
        ratio = 40 / 3
        for sign in (1, -1):
            run = FakeRun(ratio * bench.REF_FREQUENCY * (1 + sign * 250e-6))
            errors = bench.Result(run, program, ratio).errors(10, 400)
            np.testing.assert_allclose(errors, sign * 250.0, atol=1e-6)

    def test_settle_after_an_offset(self):
        print("logic: a clock 500 ppm off until cycle 100 settles once its window holds 12 cycles of it or fewer")
        program = bench.Program(bench.Reference(5e-6))
        reference = program.reference
        ratio = 40 / 3
        for sign in (1, -1):
            run = OffsetRun(ratio * bench.REF_FREQUENCY, [(0.0, reference.edge(110), sign * 500.0)])
            settle = bench.Result(run, program, ratio).settle(10, 400)
            self.assertAlmostEqual(settle, reference.edge(10 + 88 + bench.SPAN) - reference.edge(10), delta=1e-15)

    def test_settle_after_the_later_excursion(self):
        print("logic: of two excursions, a large and a small one in either order, the later sets the settle")
        program = bench.Program(bench.Reference(5e-6))
        edge = program.reference.edge
        ratio = 40 / 3

        # A window holding 8 cycles at 900 ppm or 10 at 700 ppm is outside 100 ppm, one cycle fewer is inside
        for first, second, start in ((900.0, 700.0, 151), (700.0, 900.0, 153)):
            run = OffsetRun(ratio * bench.REF_FREQUENCY, [(edge(50), edge(60), first), (edge(150), edge(160), second)])
            settle = bench.Result(run, program, ratio).settle(10, 400)
            self.assertAlmostEqual(settle, edge(start + bench.SPAN) - edge(10), delta=1e-15)

    def test_no_settle_and_garbled(self):
        print("logic: a clock still off at the end has no settle, and a count that is not a number fails")
        program = bench.Program(bench.Reference(5e-6))
        ratio = 40 / 3
        run = OffsetRun(ratio * bench.REF_FREQUENCY, [(program.reference.edge(300), 1.0, 200.0)])
        self.assertIsNone(bench.Result(run, program, ratio).settle(10, 400))

        class Garbled(FakeRun):
            def cycles(self, times):
                return np.full(len(times), np.nan)

        with self.assertRaises(measure.MeasureError):
            bench.Result(Garbled(1.0), program, ratio).settle(10, 400)

    def test_time_at_count(self):
        print("logic: the core clock reaches a count at count over its rate, and a count it never reaches fails")
        program = bench.Program(bench.Reference(5e-6))
        ratio = 40 / 3
        rate = ratio * bench.REF_FREQUENCY
        result = bench.Result(FakeRun(rate), program, ratio)
        self.assertAlmostEqual(result.time_at_count(5432.1, 10, 600), 5432.1 / rate, delta=1e-15)
        with self.assertRaises(measure.MeasureError):
            result.time_at_count(rate * program.reference.edge(600) + 1, 10, 600)
        with self.assertRaises(measure.MeasureError):
            result.time_at_count(1.0, 10, 600)

    def test_against_the_new_reference(self):
        print("logic: after a frequency step the error is judged against the new reference")
        program = bench.Program(bench.Reference(5e-6, [(5, "frequency", 154.5e6)]))
        ratio = 13.67
        errors = bench.Result(FakeRun(ratio * 154.5e6), program, ratio).errors(10, 400)
        np.testing.assert_allclose(errors, 0.0, atol=1e-6)


class Calibration(unittest.TestCase):
    @staticmethod
    def oscillator(rates):
        return {"bands": {band: [2 * bench.REF_FREQUENCY * rate, -1e9, 0.0, 0.0]
                          for band, rate in enumerate(rates)}, "cin": 0.0}

    def expectation(self, counts, spacing):
        """Expectation whose band 4 lies counts from the centre over the final window."""
        centre = (0x0D555555 - bench.RESET_DEPTH / 2) * bench.LSB
        rates = [centre + (counts + spacing * (band - 4)) / bench.FINAL_WINDOW for band in range(8)]
        return bench.Expectation(self.oscillator(rates), (0.30, 0.57, 0.85), 0x0D555555)

    def test_target_from_the_word(self):
        print("logic: the search's target is the centre over the window in 1/64 count, from the word's top bits")
        expectation = self.expectation(0.0, 12.5)
        self.assertEqual(expectation.reference, 0x0D555555 // 1024 - 0x111111 // 1024 // 2)
        self.assertEqual(expectation.target(bench.FINAL_WINDOW), 96 * 217908 // 256)
        self.assertAlmostEqual(expectation.target(bench.FINAL_WINDOW) / 64, bench.FINAL_WINDOW * expectation.centre,
                               delta=0.05)

    def test_band_near_a_short_count(self):
        print("logic: band 4 within a short count of the centre ends in band 4 on either path, with no walk")
        self.assertEqual(self.expectation(-3.0, 12.5).searches(), {(4, 5), (4, 3)})
        self.assertEqual(self.expectation(3.0, 12.5).searches(), {(4, 3)})

    def test_walk_to_the_last_bands(self):
        print("logic: close bands all below the centre end in band 7, all above it in band 0")
        self.assertEqual(self.expectation(-7.2, 1.9).searches(), {(7, None), (7, 6)})
        self.assertEqual(self.expectation(7.2, 1.9).searches(), {(0, 1)})

    def test_garbled_fit(self):
        print("logic: a band with no finite frequency fails the search's expectation")
        expectation = self.expectation(0.0, 12.5)
        expectation.oscillator["bands"][6][0] = float("nan")
        with self.assertRaises(measure.MeasureError):
            expectation.searches()

    def test_nearest_band_either_side(self):
        print("logic: the nearest band is expected whether it lies below or above the centre")
        centre = (0x0D555555 - bench.RESET_DEPTH / 2) * bench.LSB
        for offset, want in ((-0.02, 4), (+0.02, 3)):
            rates = [centre + offset + 0.13 * (band - 3.5) for band in range(8)]
            expectation = bench.Expectation(self.oscillator(rates), (0.30, 0.57, 0.85), 0x0D555555)
            self.assertEqual(expectation.bands(), [want])
            self.assertIn(want, {chosen for chosen, _ in expectation.searches()})

    def test_top_band_alone(self):
        print("logic: a centre above band 7 keeps band 7 with no other finalist")
        expectation = bench.Expectation(self.oscillator([12.0 + 0.1 * band for band in range(8)]),
                                        (0.30, 0.57, 0.85), 0x0D555555)
        self.assertEqual(expectation.searches(), {(7, None)})

    def test_pump_code_rounds(self):
        print("logic: the pump code is K / delta rounded, clipped to 1 and 15")
        self.assertEqual(bench.pump_code(86, False), 8)
        self.assertEqual(bench.pump_code(99, False), 7)
        self.assertEqual(bench.pump_code(99, True), 7)
        self.assertEqual(bench.pump_code(120, True), 6)
        self.assertEqual(bench.pump_code(10, False), 15)
        self.assertEqual(bench.pump_code(0, False), 1)
        self.assertEqual(bench.pump_code(2000, False), 1)

    def test_scaled_frequency(self):
        print("logic: a scaled frequency moves every band at 0.57 V and keeps its tuning")
        oscillator = self.oscillator([13.0 + 0.1 * band for band in range(8)])
        scaled = bench.scaled_frequency(oscillator, 0.994)
        for band in range(8):
            middle = bench.deck_frequency(oscillator, band, 0.57)
            self.assertAlmostEqual(bench.deck_frequency(scaled, band, 0.57), 0.994 * middle, delta=1e-3)
            self.assertAlmostEqual(bench.deck_frequency(scaled, band, 0.30) - 0.994 * middle,
                                   bench.deck_frequency(oscillator, band, 0.30) - middle, delta=1e-3)

    def test_half_gain(self):
        print("logic: half the gain halves the tuning and keeps 0.57 V")
        oscillator = self.oscillator([13.0 + 0.1 * band for band in range(8)])
        half = bench.scaled_gain(oscillator, 0.5)
        for band in range(8):
            middle = bench.deck_frequency(oscillator, band, 0.57)
            self.assertAlmostEqual(bench.deck_frequency(half, band, 0.57), middle, delta=1e-3)
            self.assertAlmostEqual(bench.deck_frequency(half, band, 0.30) - middle,
                                   0.5 * (bench.deck_frequency(oscillator, band, 0.30) - middle), delta=1e-3)


class Decisions(unittest.TestCase):
    TARGET = 81715

    def count(self, counts):
        return int(round(self.TARGET / bench.RESOLUTION + counts))

    def test_nearer_of_two_across_the_centre(self):
        print("logic: of two finalists across the centre the nearer is chosen, in either order")
        self.assertEqual(bench.decide(3, self.count(-1.8), 4, self.count(10.2), self.TARGET), ((3, 4), None))
        self.assertEqual(bench.decide(5, self.count(3.2), 4, self.count(-1.8), self.TARGET), ((4, 5), None))
        self.assertEqual(bench.decide(5, self.count(1.2), 4, self.count(-2.8), self.TARGET), ((5, 4), None))

    def test_walk_on_both_sides(self):
        print("logic: two finalists on one side, the target past the midpoint to the next band, walk on")
        self.assertEqual(bench.decide(3, self.count(-40.2), 4, self.count(-25.2), self.TARGET),
                         (None, (4, self.count(-25.2), 5)))
        self.assertEqual(bench.decide(5, self.count(38.2), 4, self.count(24.2), self.TARGET),
                         (None, (4, self.count(24.2), 3)))

        # The nearer within half a band of the centre, or within a count of it, is kept
        self.assertEqual(bench.decide(3, self.count(-15.8), 4, self.count(-2.8), self.TARGET), ((4, 3), None))
        self.assertEqual(bench.decide(5, self.count(15.2), 4, self.count(2.2), self.TARGET), ((4, 5), None))
        self.assertEqual(bench.decide(3, self.count(-1.8), 4, self.count(-0.8), self.TARGET), ((4, 3), None))

    def test_walk_ends_at_the_last_bands(self):
        print("logic: a walk ends at band 7 below the centre and at band 0 above it")
        self.assertEqual(bench.decide(6, self.count(-40.8), 7, self.count(-25.8), self.TARGET), ((7, 6), None))
        self.assertEqual(bench.decide(1, self.count(40.2), 0, self.count(25.2), self.TARGET), ((0, 1), None))

    def test_high_side(self):
        print("logic: the lock side is high only for a chosen count above the centre")
        expectation = bench.Expectation(Calibration.oscillator([13.0 + 0.1 * band for band in range(8)]),
                                        (0.30, 0.57, 0.85), 0x0D555555)
        centre = expectation.target(bench.FINAL_WINDOW) / bench.RESOLUTION
        self.assertFalse(expectation.high_side(int(np.floor(centre))))
        self.assertTrue(expectation.high_side(int(np.floor(centre)) + 1))


class DutyMonitor(unittest.TestCase):
    def test_codes_and_readings(self):
        print("logic: a search ends on the largest tap below the level, and a phase reads 50 % + 5 % x diff / 63")
        self.assertEqual(bench.duty_code(0.39), 0)
        self.assertEqual(bench.duty_code(0.61), 63)
        self.assertEqual(bench.duty_code(bench.duty_tap(20) + 1e-6), 20)
        self.assertEqual(bench.duty_code(bench.duty_tap(20) - 1e-6), 19)
        self.assertEqual(bench.duty_difference(50.0), 0)
        self.assertEqual(bench.duty_reading(63), 55.0)
        self.assertEqual(bench.duty_reading(-126), 40.0)
        for percent in (40.2, 45.0, 47.5, 50.0, 52.6, 55.0, 59.7):
            self.assertTrue(bench.duty_in_range(percent))
            self.assertLessEqual(abs(bench.duty_reading(bench.duty_difference(percent)) - percent), 10 / 63)

    def test_clipping(self):
        print("logic: a phase beyond the string reads -126 or +126, and a level at its end is out of range")
        self.assertEqual(bench.duty_difference(38.0), -126)
        self.assertEqual(bench.duty_difference(62.0), 126)
        self.assertFalse(bench.duty_in_range(38.0))
        self.assertFalse(bench.duty_in_range(41.0, chain=6.0))

    def test_chain_and_offset_cancel(self):
        print("logic: a chain error and an offset of either sign leave the reading within resolution")
        for chain in (-8.1, 0.0, 6.4):
            for offset in (-5.2, -3.3, 3.5, 5.2):
                reading = bench.duty_reading(bench.duty_difference(48.1, chain, offset))
                self.assertLessEqual(abs(reading - 48.1), 10 / 63)
        straight = bench.duty_tap(bench.duty_code(bench.duty_levels(48.1, 6.4, 0.0)[0]))
        self.assertGreater(straight - 0.481, 0.015)

    def test_levels_and_waits(self):
        print("logic: the levels are clear of the taps, and the waits of each start word give the reading's length")
        for percent_p, percent_n, chain, offset, control in bench.DUTY_LEVELS:
            self.assertTrue(bench.duty_clear(percent_p, chain, offset) and bench.duty_clear(percent_n, chain, offset))
        self.assertFalse(bench.duty_clear(bench.duty_tap(30) * 100 + 0.001))
        self.assertEqual(bench.duty_cycles(bench.DUTY_START), 396)
        self.assertEqual(bench.duty_cycles(bench.DUTY_WRITTEN), 296)
        self.assertEqual(bench.duty_cycles(0x0000000D), 192)
        self.assertEqual(bench.duty_cycles(0x28020A2B), 192 + 20 + 80 + 8)
        self.assertEqual(bench.duty_signed(0x82), -126)
        self.assertEqual(bench.duty_signed(0x7E), 126)

    def test_deck_hook(self):
        print("logic: the monitor replaces the comparator tie once, and a deck without the tie fails")
        fill = bench.spice.fill

        class Model:
            models = []

        reference = bench.Reference(1e-6)
        deck = "a\n" + bench.COMPARATOR_TIE + "b\n"
        try:
            bench.spice.fill = lambda template, values: deck
            with bench.deck_changes(Model(), reference, None, "monitor\n"):
                self.assertEqual(bench.spice.fill("loop.sp", {}), "a\nmonitor\nb\n")
                self.assertEqual(bench.spice.fill("other.sp", {}), deck)
            deck = "a\nb\n"
            with bench.deck_changes(Model(), reference, None, "monitor\n"):
                with self.assertRaises(measure.MeasureError):
                    bench.spice.fill("loop.sp", {})
        finally:
            bench.spice.fill = fill


class RegisterWords(unittest.TestCase):
    def test_signed_word(self):
        print("logic: a register word reads as two's complement, and a value past 32 bits fails")
        self.assertEqual(bench.signed_word(0x00012C4D), 76877)
        self.assertEqual(bench.signed_word(0xFFFED3B3), -76877)
        self.assertEqual(bench.signed_word(bench.INVALID_READING), -(1 << 31))
        for value in (-1, 1 << 32):
            with self.assertRaises(measure.MeasureError):
                bench.signed_word(value)

    def test_reads_of_one_address(self):
        print("logic: the reads of one address come back in order with their values, and an unknown bit fails")
        program = bench.Program(bench.Reference(2e-6))
        program.read(30, bench.STATUS)
        program.read(20, bench.STATUS)
        program.read(24, bench.CODES, "codes")
        reference = program.reference
        values = {20: 0x16, 24: 0x8484, 30: 0x57}
        times = sorted(reference.sample(cycle) - 1e-9 for cycle in values)
        levels = [values[cycle] for cycle in sorted(values)]

        class Run:
            events = {f"prdata{bit}": (np.array(times), np.array([level >> bit & 1 for level in levels]))
                      for bit in range(32)}

        result = bench.Result(Run(), program, 13.33)
        self.assertEqual(result.reads(bench.STATUS, 0, 100), [(20, 0x16), (30, 0x57)])
        self.assertEqual(result.reads(bench.STATUS, 25, 100), [(30, 0x57)])
        Run.events["prdata3"] = (np.array(times), np.array([0, 0, -1]))
        with self.assertRaises(measure.MeasureError):
            result.reads(bench.STATUS, 0, 100)


class CaseTables(unittest.TestCase):
    def test_tables_read(self):
        print("logic: the register and reset tables read whole")
        self.assertGreater(len(bench.read_table("registers.txt", 4)), 20)
        self.assertEqual(len(bench.read_table("reset_values.txt", 4)), 16)

    def test_bad_tables(self):
        print("logic: a short, garbled, empty or missing table fails")
        for name in ("registers_short.txt", "registers_garbled.txt", "registers_none.txt", "registers_missing.txt"):
            with self.assertRaises(measure.MeasureError):
                bench.read_table(name, 4)


if __name__ == "__main__":
    unittest.main()
