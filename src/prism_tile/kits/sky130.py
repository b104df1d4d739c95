"""SKY130 (1.8 V). Devices are drawn by the project in klayout.db (a later step); not drawn yet."""
from . import KitError


def kit():
    raise KitError("kit sky130: devices are not drawn yet (architecture, order of work, step 4)")
