"""The kit's layer names that Anvek draws on, mapped to (layer, datatype), as in sg13g2.lyp.

Anvek keeps its own map because ihp-gdsfactory does not import on Python 3.12 without gdsfactory.
"""

# "Layer.purpose" -> (layer, datatype)
LAYERS = {
    "Activ.drawing": (1, 0),
    "GatPoly.drawing": (5, 0),
    "Cont.drawing": (6, 0),
    "nSD.drawing": (7, 0),
    "Metal1.drawing": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "pSD.drawing": (14, 0),
    "Via1.drawing": (19, 0),
    "Metal2.drawing": (10, 0),
    "NWell.drawing": (31, 0),
    "ThickGateOx.drawing": (44, 0),
    "PWell.drawing": (46, 0),
    "prBoundary.drawing": (189, 0),
    "prBoundary.boundary": (189, 4),
}


def layer(name):
    """(layer, datatype) of a kit layer name such as "Metal1.pin"; "Activ" means its drawing."""
    key = name if "." in name else name + ".drawing"
    try:
        return LAYERS[key]
    except KeyError:
        raise KeyError(f"layer {name!r} is not in Anvek's layer map") from None
