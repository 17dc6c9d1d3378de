# ==============================================================================
# tarn/layers.py : SG13G2 layer numbers read from the kit
# ==============================================================================

import re
import xml.etree.ElementTree as ElementTree

from tarn.rules import KIT, RuleError, kit_file

LAYER_TABLE = "libs.tech/klayout/tech/sg13g2.lyp"
TECHNOLOGY  = "libs.tech/klayout/tech/sg13g2.lyt"

# Library name and the kit's layer name
NAMES = {
    "ACTIV":      "Activ.drawing",
    "GATPOLY":    "GatPoly.drawing",
    "CONT":       "Cont.drawing",
    "METAL1":     "Metal1.drawing",
    "METAL1_PIN": "Metal1.pin",
    "METAL1_TXT": "Metal1.text",
    "METAL2":     "Metal2.drawing",
    "METAL2_PIN": "Metal2.pin",
    "METAL2_TXT": "Metal2.text",
    "PSD":        "pSD.drawing",
    "DIGIBND":    "DigiBnd.drawing",
    "VIA1":       "Via1.drawing",
    "NWELL":      "NWell.drawing",
    "BOUNDARY":   "prBoundary.boundary",
}


def parse_xml(path):
    try:
        return ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise RuleError(f"{path.name}: cannot be read ({error})") from None


def read_layer_table(pdk_root=None, kit=KIT):
    """Every named layer of the kit's KLayout layer table, as (layer, datatype)."""
    path = kit_file(LAYER_TABLE, pdk_root, kit)
    found = {}
    for entry in parse_xml(path).iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if not name or source is None:
            continue
        match = re.fullmatch(r"\s*(\d+)/(\d+)(@\d+)?\s*", source)
        if not match:
            raise RuleError(f"{path.name}: layer {name} has the source {source!r}, not LAYER/DATATYPE")
        found[name.strip()] = (int(match.group(1)), int(match.group(2)))
    return found


def library_layers(pdk_root=None, kit=KIT):
    table = read_layer_table(pdk_root, kit)
    missing = [name for name in NAMES.values() if name not in table]
    if missing:
        raise RuleError(f"{LAYER_TABLE.rsplit('/', 1)[-1]}: no layer {', '.join(missing)}")
    return {symbol: table[name] for symbol, name in NAMES.items()}


def read_dbu(pdk_root=None, kit=KIT):
    """Database unit in um of the kit's KLayout technology."""
    path = kit_file(TECHNOLOGY, pdk_root, kit)
    text = parse_xml(path).findtext("dbu")
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise RuleError(f"{path.name}: dbu is {text!r}, not a number") from None
    if not value > 0:
        raise RuleError(f"{path.name}: dbu is {text!r}, not a positive number")
    return value


LAYERS = library_layers()

ACTIV      = LAYERS["ACTIV"]
GATPOLY    = LAYERS["GATPOLY"]
CONT       = LAYERS["CONT"]
METAL1     = LAYERS["METAL1"]
METAL1_PIN = LAYERS["METAL1_PIN"]
METAL1_TXT = LAYERS["METAL1_TXT"]
METAL2     = LAYERS["METAL2"]
METAL2_PIN = LAYERS["METAL2_PIN"]
METAL2_TXT = LAYERS["METAL2_TXT"]
PSD        = LAYERS["PSD"]
DIGIBND    = LAYERS["DIGIBND"]
VIA1       = LAYERS["VIA1"]
NWELL      = LAYERS["NWELL"]
BOUNDARY   = LAYERS["BOUNDARY"]

DBU = read_dbu()
