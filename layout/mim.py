from layout import kit
from layout.draw import cuts, snap

PLATE_MARGIN = 300  # metal3 beyond the MIM layer
CONTACT_INSET = 235  # metal4 contact region inside the MIM layer
CONTACT_SPACE = 800


def mim_unit(canvas, x, y, width, length, regions=None):
    """One cap_mim_m3_1 with its lower corner at (x, y), returning the metal3 plate.

    regions are metal4 boxes inside the MIM layer that contact the top plate;
    by default one box covers it.
    """
    right, top = x + width, y + length
    canvas.rect(kit.CAPM, x, y, right, top)
    plate = canvas.rect(kit.MET3, x - PLATE_MARGIN, y - PLATE_MARGIN, right + PLATE_MARGIN, top + PLATE_MARGIN)
    if regions is None:
        regions = [(x + CONTACT_INSET, y + CONTACT_INSET, right - CONTACT_INSET, top - CONTACT_INSET)]
    for box in regions:
        canvas.rect(kit.MET4, *box)
        cuts(canvas, kit.VIA3, *box, 65, CONTACT_SPACE)
    return plate


def size(device):
    return snap(device.params["w"] * 1000), snap(device.params["l"] * 1000)
