"""The cells of the uca12t library, in the order the views list them."""
from .buf import BUF_2
from .conb import CONB_1
from .edff import EDFF_1
from .fa import FA_1
from .fa16 import FA16_1
from .fill import FILL_1
from .inv import INV_1
from .sdff import SDFF_1
from .tap import TAP_1

CELLS = (INV_1, BUF_2, FA16_1, FA_1, SDFF_1, EDFF_1, CONB_1, TAP_1, FILL_1)


def by_name(name):
    for spec in CELLS:
        if spec.name == name:
            return spec
    raise KeyError(name)
