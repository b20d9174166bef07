"""Noise for the plant's logic bits (tests only)."""

import random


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
