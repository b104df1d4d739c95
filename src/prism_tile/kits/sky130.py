# ------------------------------------------------------------------------------------------------
# kits/sky130.py
# SKY130 at 1.8 V, not drawn yet
# ------------------------------------------------------------------------------------------------
from . import KitError


def kit():
    raise KitError("kit sky130: devices are not drawn yet (architecture, order of work, step 4)")
