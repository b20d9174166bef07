"""Stand-ins for the tests (tests only): noise for the plant's logic bits, FBACT forced live or
held, and a plant with straight-line DACs and ideal slices for the mirror's known-answer tests
(tests/test_logic.py; bench logic runs on the model's plant a phase, kniq.phaseplant.PhasePlant)."""

import random


class PerPhaseStandin:
    """Straight-line DACs and ideal slices on the loop's plant, for the mirror's known-answer tests
    (tests only; the model's plant a phase is kniq.phaseplant.PhasePlant): the loop's plant
    (kniq.plant.AnalogPlant) gives the loop, EARLY, EARLY_N, FBACT and the four phases' edges with its own codes at zero (its line, taps, tap skew, input duty and
    buffers' duty offset); the duty and shift codes move them on straight lines, and four ideal
    slices with fixed offsets give DET[3:0] as model/kniq/trimplant.py's TrimPlant reads them:

    - h_k = the model's high time of PHk + (DUk - 256) x duty_lsb_s, r_k = its rising edge
      - (SHk - 64) x shift_lsb_s (a larger shift code both edges earlier);
    - SEL 0: DET[k] = h_k > T/2 - o_k; SEL 1: h_k < T/2 + o_k (o_k an offset that keeps its sign
      under the chop);
    - SEL 2: DET[k] = x_k > T/4 - q_k; SEL 3: x_k < T/4 + q_k, x_k = s_k + (h_k+1 - h_k) / 2 and
      s_k the rising spacing PHk -> PHk+1.

    No slice settling is modelled (a decision is the present cycle's). With EN low DET is 0.
    duty_lsb_s and shift_lsb_s: the DACs' moves a code, a guess near bench act's (0.3 ps of high
    time, 0.25 ps of edge); offsets (s): four duty and four spacing offsets."""

    def __init__(self, plant, duty_lsb_s=0.3e-12, shift_lsb_s=0.25e-12,
                 duty_offsets_s=(0.4e-12, -0.3e-12, 0.2e-12, -0.5e-12),
                 spacing_offsets_s=(0.3e-12, -0.2e-12, 0.1e-12, -0.35e-12)):
        self.plant = plant
        self.duty_lsb_s, self.shift_lsb_s = duty_lsb_s, shift_lsb_s
        self.o, self.q = tuple(duty_offsets_s), tuple(spacing_offsets_s)

    def __getattr__(self, name):
        return getattr(self.plant, name)

    def phases(self, duty, shift):
        """(high times, rising edges) of the four phases at these codes (s)."""
        edges = self.plant.phase_edges_s((0, 0, 0, 0))
        h = [f - r + (duty[k] - 256) * self.duty_lsb_s for k, (r, f) in enumerate(edges)]
        r = [r - (shift[k] - 64) * self.shift_lsb_s for k, (r, _) in enumerate(edges)]
        return h, r

    def det(self, sel, duty, shift):
        T = self.plant.period_s
        h, r = self.phases(duty, shift)
        if sel == 0:
            return tuple(int(h[k] > T / 2 - self.o[k]) for k in range(4))
        if sel == 1:
            return tuple(int(h[k] < T / 2 + self.o[k]) for k in range(4))
        s = [(r[(k + 1) % 4] - r[k]) % T for k in range(4)]
        x = [s[k] + (h[(k + 1) % 4] - h[k]) / 2 for k in range(4)]
        if sel == 2:
            return tuple(int(x[k] > T / 4 - self.q[k]) for k in range(4))
        return tuple(int(x[k] < T / 4 + self.q[k]) for k in range(4))

    def ckl_cycle(self, band, icp, preset, en, sel, duty, shift):
        early, _ = self.plant.ckl_cycle(band, icp, preset, en, sel, (0, 0, 0, 0))
        if not en:
            return early, (0, 0, 0, 0)
        return early, self.det(sel, duty, shift)

    def spacing_errors_s(self, duty, shift):
        """The four spacing errors at these codes, each minus a quarter period (s)."""
        T = self.plant.period_s
        _, r = self.phases(duty, shift)
        return [(r[(k + 1) % 4] - r[k]) % T - T / 4 for k in range(4)]

    def duties(self, duty, shift):
        """High time over period of each phase at these codes."""
        h, _ = self.phases(duty, shift)
        return [x / self.plant.period_s for x in h]


class NoisyBits:
    """Flips EARLY, EARLY_N and each of DET[3:0], each with probability p a cycle, from seeded
    generators (tests only): comparators and EARLY flip-flops with noise, which the model's plant
    does not have. EARLY and the four DET bits draw from one generator (seed), EARLY_N from its own
    (seed + 1000)."""

    def __init__(self, plant, p, seed):
        self.plant, self.p, self.rng = plant, p, random.Random(seed)
        self.rng_n = random.Random(seed + 1000)
        self.early_n = 0
        self.flips = 0

    def __getattr__(self, name):
        return getattr(self.plant, name)

    def ckl_cycle(self, *args):
        early, det = self.plant.ckl_cycle(*args)
        if self.rng.random() < self.p:
            early ^= 1
            self.flips += 1
        out = []
        for b in det:
            if self.rng.random() < self.p:
                b ^= 1
                self.flips += 1
            out.append(b)
        self.early_n = self.plant.early_n ^ int(self.rng_n.random() < self.p)
        return early, tuple(out)


class LiveFbact:
    """FBACT forced live: it changes at every call whatever the line does (tests only), the input
    of a search that cannot see a still line, as the band search was before it read FBACT."""

    def __init__(self, plant):
        self.plant = plant
        self.fbact = 0

    def __getattr__(self, name):
        return getattr(self.plant, name)

    def ckl_cycle(self, *args):
        out = self.plant.ckl_cycle(*args)
        self.fbact ^= 1
        return out


class StuckFbact:
    """FBACT held at a level whatever the line does (tests only): a ripple divider that never
    changes, as a line that passes no clock leaves it."""

    def __init__(self, plant, level=0):
        self.plant = plant
        self.fbact = int(level)

    def __getattr__(self, name):
        return getattr(self.plant, name)

    def ckl_cycle(self, *args):
        return self.plant.ckl_cycle(*args)
