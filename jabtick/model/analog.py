"""Analog side of the loop, one divider period at a time"""

import numpy as np

from jabtick.model import blocks as figures_of
from jabtick.model import core
from jabtick.model.analysis import analog_figures, progress, unmeasured


class Analog:
    """The DTC, PFD, pump, filter, oscillator, divider and detector of the model, advanced by the logic.

    The loop powers up with vctrl at 0.6 vdd (the sequencer's first force), the first ref_d edge at the
    delay of code start_code, and the first divider edge offset seconds after it.
    """

    def __init__(self, blocks, noise=None, seed=1, offset=1e-9, start_code=0):
        self.blocks = blocks
        self.figures = analog_figures(blocks, noise)
        self.knots, self.coefficients, self.sizes = figures_of.splines(blocks)
        self.offsets, self.charges = figures_of.pump_tables(blocks)
        self.currents = np.ascontiguousarray(blocks.pump_currents)
        self.dtc = np.ascontiguousarray(blocks.dtc_delays)
        self.measured = (~np.isnan(self.dtc)).tolist()
        self.state = np.zeros(core.FLOATS)
        self.integers = np.zeros(core.INTEGERS, np.int64)
        if noise is not None and noise.budget:
            progress("analog noise at the plan's budget values, not device noise")
        unmeasured(blocks, start_code)
        core.seed(seed)
        core.start(self.state, self.integers, self.figures, self.dtc, self.offsets, self.charges[0],
                   self.currents[0], start_code, offset, 0.6 * blocks.vdd)
        self.div_r = self.state[core.TIME]

    @property
    def vctrl(self):
        return self.state[core.V2]

    def advance(self, modulus, code, band, trim, en, force, os):
        """Run one divider period and return (ref_d, div_r, bb) of its closing edge.

        modulus is 16 + p, code the DTC code loaded on this period's falling clk_div edge, trim 0..7,
        force the 2-bit force_level (0 released), os the detector trim. ref_d is the reference edge
        nearest the new div_r edge, and bb is the detector's decision on that pair.
        """
        if not (16 <= modulus <= 31 and 0 <= code < 128 and 0 <= band < 64 and 0 <= trim < 8
                and 0 <= force < 4 and 0 <= os < 16):
            raise ValueError(f"logic outputs out of range: modulus {modulus}, code {code}, band {band}, "
                             f"trim {trim}, force {force}, os {os}")
        if not self.measured[code]:
            unmeasured(self.blocks, code)
        div_r, ref_d, bb, _ = core.advance(
            self.state, self.integers, self.figures, self.knots[band], self.coefficients[band],
            self.sizes[band], self.dtc, self.offsets, self.charges[trim], self.currents[trim],
            int(modulus), int(code), int(bool(en)), int(force), int(os))
        self.div_r = div_r
        return ref_d, div_r, bb
