import numpy as np


class Waves:
    vdd = 1.8

    def __init__(self, waves):
        self.waves = waves

    def read(self, name):
        return self.waves


def edge_wave(time, rises, falls, width=20e-12):
    """A 0 to 1.8 V wave with linear edges centred on the given times."""
    wave = np.zeros(time.size)
    for rise in rises:
        wave += np.clip((time - rise) / width + 0.5, 0, 1)
    for fall in falls:
        wave -= np.clip((time - fall) / width + 0.5, 0, 1)
    return 1.8 * wave
