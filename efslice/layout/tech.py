"""SKY130 layers and the layout rules that efslice cells are drawn to (nm)."""
from pathlib import Path

LAYERMAP = Path(__file__).with_name("sky130.layermap")


def load_layermap(path=LAYERMAP):
    layers = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        name, purpose, layer, datatype = fields
        layers[(name, purpose)] = (int(layer), int(datatype))
    return layers


LAYERS = load_layermap()

# rule values from the kit's design rules, in nm
RULES = {
    "contact": 170,             # licon1 and mcon squares
    "licon_space": 170,
    "licon_diff_enclosure": 40,
    "licon_diff_enclosure_end": 60,
    "licon_gate_space": 55,
    "poly_licon_enclosure": 50,
    "poly_licon_enclosure_end": 80,
    "poly_licon_diff_space": 190,
    "npc_licon_enclosure": 100,
    "li_licon_enclosure_end": 80,
    "li_width": 170,
    "li_space": 170,
    "mcon_met1_enclosure": 30,
    "mcon_met1_enclosure_end": 60,
    "met1_space": 140,
    "poly_width": 150,
    "poly_space": 210,
    "poly_endcap": 130,
    "poly_diff_space": 75,
    "diff_poly_extension": 250,
    "nwell_pdiff_enclosure": 180,
    "implant_diff_enclosure": 125,
}
