"""Bench stimulus for the whole macro: piecewise-linear sources behind kit buffers."""

EDGE = 0.2e-9          # one edge time for every bench input
PERIOD = 62.5e-9       # 16 MHz bench clock


class Waves:
    """Digital waveforms as lists of (time, level); each becomes a PWL source."""

    def __init__(self, vdd):
        self.vdd = vdd
        self.points = {}

    def set(self, name, time, level):
        wave = self.points.setdefault(name, [(0.0, 0)])
        if wave[-1][1] == level:
            return
        if time <= wave[-1][0]:
            raise ValueError(f"{name}: edge at {time:g} s is not after {wave[-1][0]:g} s")
        wave.append((time, level))

    def clock(self, name, start, cycles):
        """Rising edges at start + k * PERIOD, high for half a period."""
        for k in range(cycles):
            self.set(name, start + k * PERIOD, 1)
            self.set(name, start + (k + 0.5) * PERIOD, 0)

    def pwl(self, name):
        wave = self.points.get(name, [(0.0, 0)])
        text = [f"0 {wave[0][1] * self.vdd:g}"]
        for (time, level), (_, before) in zip(wave[1:], wave):
            text.append(f"{time:.4e} {before * self.vdd:g} {time + EDGE:.4e} {level * self.vdd:g}")
        return " ".join(text)

    def sources(self, pins, supply="vdrv", ground="0"):
        """One PWL source and one kit buffer per pin; pins maps a wave name to the driven node."""
        lines = []
        for name, node in pins.items():
            lines.append(f"V{name} {name}_src {ground} pwl({self.pwl(name)})")
            lines.append(f"Xdrv_{name} {node} {name}_src {supply} {ground} sg13g2_buf_2")
        return lines


LOGIC = ("nbl_c0", "nbl_c1", "bst_c0", "bst_c1", "readyi", "ro_en")


class LogicWaves(Waves):
    """The start-up logic sits on the macro's VDDP and is reset by its RSTL_N, so its outputs come
    through kit gates on VDDP that fall with it in power-down and clear when RSTL_N falls."""

    def sources(self, pins, supply="vdrv", ground="0"):
        lines = super().sources({name: node for name, node in pins.items() if name not in LOGIC}, supply, ground)
        for name in LOGIC:
            lines.append(f"V{name} {name}_src {ground} pwl({self.pwl(name)})")
            lines.append(f"Xrst_{name} {name}_g {name}_src RSTL_N VDDP {ground} sg13g2_and2_1")
            lines.append(f"Xdrv_{name} {pins[name]} {name}_g VDDP {ground} sg13g2_buf_2")
        return lines
