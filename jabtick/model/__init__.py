"""Loop model of jabtick."""

from jabtick.model import blocks
from jabtick.model.blocks import BlockError, Blocks, Choice, Noise, Settings
from jabtick.model.analysis import LONGEST, choose, frac_spur, integer_step, linear, modulation, spurs, step, \
    TRIM_K
from jabtick.model.analog import Analog

__all__ = ["LONGEST", "Analog", "BlockError", "Blocks", "Choice", "Noise", "Settings", "TRIM_K", "choose", "frac_spur",
           "integer_step", "linear", "modulation", "spurs", "step"]
