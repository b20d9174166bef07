"""Stand-ins for parts of the plant that the model's plant does not have yet (tests only)."""


class QDacStandin:
    """Stand-in for the quadrature DAC until the model's plant has one (tests only): the plant
    takes the four phase codes; a q code moves pair B's centre (PH90 and PH270) by q * move
    against pair A's, S = 1 (q > 0) earlier, put into the plant as a change of its tap skew.
    move: the phase DAC's edge move per code (dac_move_pos_s), a guess for the q-DAC's."""

    def __init__(self, plant):
        self.plant = plant
        self.base = tuple(plant.p.tap_skew_s)
        self.move_s = plant.p.dac_move_pos_s
        self.q = 0

    def __getattr__(self, name):
        return getattr(self.plant, name)

    def _apply(self, q):
        x = q * self.move_s
        s0, s1, s2, s3 = self.base
        self.plant.p.tap_skew_s = (s0 - x, s1 + x, s2 - x, s3 + x)
        self.q = q

    def ckl_cycle(self, band, icp, preset, en, sel, codes):
        self._apply(codes[4])
        return self.plant.ckl_cycle(band, icp, preset, en, sel, tuple(codes[:4]))


class NoisyBits:
    """Flips EARLY, DET and EARLY_N, each with probability p a cycle, from seeded generators
    (tests only): a comparator and EARLY flip-flops with noise, which the model's plant does not
    have. EARLY and DET draw from one generator (seed), EARLY_N from its own (seed + 1000), so
    that the first two see the same flips as before the plant had an EARLY_N."""

    def __init__(self, plant, p, seed):
        import random
        self.plant, self.p, self.rng = plant, p, random.Random(seed)
        self.rng_n = random.Random(seed + 1000)
        self.early_n = 0

    def __getattr__(self, name):
        return getattr(self.plant, name)

    def ckl_cycle(self, *args):
        early, det = self.plant.ckl_cycle(*args)
        if self.rng.random() < self.p:
            early ^= 1
        if self.rng.random() < self.p:
            det ^= 1
        self.early_n = self.plant.early_n ^ int(self.rng_n.random() < self.p)
        return early, det
