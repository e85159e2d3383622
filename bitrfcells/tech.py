# SG13G2 layers and rules

from dataclasses import dataclass

# Layers as (GDS number, datatype), named as the kit names them
LAYERS = {
    "Activ": (1, 0),
    "Activ.mask": (1, 20),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "RES": (24, 0),
    "TRANS": (26, 0),
    "SalBlock": (28, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "EmWind": (33, 0),
    "ThickGateOx": (44, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "HeatTrans": (51, 0),
    "TEXT": (63, 0),
    "EXTBlock": (111, 0),
    "PolyRes": (128, 0),
    "MIM": (36, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "Metal5.text": (67, 25),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopMetal1.pin": (126, 2),
    "TopMetal1.text": (126, 25),
    "Vmim": (129, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
    "TopMetal2.pin": (134, 2),
    "TopMetal2.text": (134, 25),
}


@dataclass(frozen=True)
class Rule:
    value: float
    name: str
    section: str


def _rule(value, name, section):
    return Rule(value, name, "SG13G2 Layout Rules, section " + section)


# Rule values in um, each with the rule that sets it
RULES = {
    "grid": _rule(0.005, "3.1", "3.1"),
    "nwell_width": _rule(0.62, "NW.a", "5.1"),
    "nwell_enclosure_ntap": _rule(0.24, "NW.e", "5.1"),
    "nwell_space_ptap": _rule(0.24, "NW.f", "5.1"),
    "nwell_enclosure_pmos_hv": _rule(0.62, "NW.c1", "5.1"),
    "nwell_space_ptap_hv": _rule(0.62, "NW.f1", "5.1"),
    "activ_width": _rule(0.15, "Act.a", "5.5"),
    "activ_space": _rule(0.21, "Act.b", "5.5"),
    "oxide_enclosure_activ": _rule(0.27, "TGO.a", "5.7"),
    "oxide_enclosure_gate": _rule(0.34, "TGO.c", "5.7"),
    "oxide_width": _rule(0.86, "TGO.f", "5.7"),
    "gate_length_hv": _rule(0.45, "Gat.a3", "5.8"),
    "poly_space": _rule(0.18, "Gat.b", "5.8"),
    "poly_endcap": _rule(0.18, "Gat.c", "5.8"),
    "poly_space_activ": _rule(0.07, "Gat.d", "5.8"),
    "psd_width": _rule(0.31, "pSD.a", "5.10"),
    "psd_enclosure_pmos": _rule(0.18, "pSD.c", "5.10"),
    "psd_enclosure_gate_hv": _rule(0.40, "pSD.i1", "5.10"),
    "psd_enclosure_activ": _rule(0.03, "pSD.c1", "5.10"),
    "cont_width": _rule(0.16, "Cnt.a", "5.14"),
    "cont_space": _rule(0.18, "Cnt.b", "5.14"),
    "activ_enclosure_cont": _rule(0.07, "Cnt.c", "5.14"),
    "poly_enclosure_cont": _rule(0.07, "Cnt.d", "5.14"),
    "poly_cont_space_activ": _rule(0.14, "Cnt.e", "5.14"),
    "cont_space_gate": _rule(0.11, "Cnt.f", "5.14"),
    "psd_overlap_cont": _rule(0.09, "Cnt.g2", "5.14"),
    "metal1_width": _rule(0.16, "M1.a", "5.16"),
    "metal1_space": _rule(0.18, "M1.b", "5.16"),
    "metal1_space_wide": _rule(0.22, "M1.e", "5.16"),
    "metal1_endcap_cont": _rule(0.05, "M1.c1", "5.16"),
    "metal_width": _rule(0.20, "Mn.a", "5.17"),
    "metal_space": _rule(0.21, "Mn.b", "5.17"),
    "metal_space_wide": _rule(0.24, "Mn.e", "5.17"),
    "metal_endcap_via": _rule(0.05, "Mn.c1", "5.17"),
    "via1_width": _rule(0.19, "V1.a", "5.19"),
    "via1_space": _rule(0.22, "V1.b", "5.19"),
    "via1_space_array": _rule(0.29, "V1.b1", "5.19"),
    "metal1_endcap_via1": _rule(0.05, "V1.c1", "5.19"),
    "via_width": _rule(0.19, "Vn.a", "5.20"),
    "via_space": _rule(0.22, "Vn.b", "5.20"),
    "via_space_array": _rule(0.29, "Vn.b1", "5.20"),
    "metal_endcap_via_below": _rule(0.05, "Vn.c1", "5.20"),
    "metal_space_long": _rule(0.60, "Mn.f", "5.17"),
    "via4_space_array": _rule(0.29, "V4.b1", "5.20"),
    "topvia1_width": _rule(0.42, "TV1.a", "5.21"),
    "topvia1_space": _rule(0.42, "TV1.b", "5.21"),
    "metal5_enclosure_topvia1": _rule(0.10, "TV1.c", "5.21"),
    "topmetal1_enclosure_topvia1": _rule(0.42, "TV1.d", "5.21"),
    "topmetal1_width": _rule(1.64, "TM1.a", "5.22"),
    "topmetal1_space": _rule(1.64, "TM1.b", "5.22"),
    "topvia2_width": _rule(0.90, "TV2.a", "5.24"),
    "topvia2_space": _rule(1.06, "TV2.b", "5.24"),
    "topmetal1_enclosure_topvia2": _rule(0.50, "TV2.c", "5.24"),
    "topmetal2_enclosure_topvia2": _rule(0.50, "TV2.d", "5.24"),
    "topmetal2_width": _rule(2.00, "TM2.a", "5.25"),
    "topmetal2_space": _rule(2.00, "TM2.b", "5.25"),
    "topmetal2_wide_line": _rule(5.00, "TM2.bR", "5.25"),
    "topmetal2_space_wide": _rule(5.00, "TM2.bR", "5.25"),
    "metal_width_unslotted": _rule(30.0, "Slt.c", "7.3"),
    "mim_width": _rule(1.14, "MIM.a", "6.11"),
    "mim_space": _rule(0.60, "MIM.b", "6.11"),
    "metal5_enclosure_mim": _rule(0.60, "MIM.c", "6.11"),
    "mim_enclosure_topvia1": _rule(0.36, "MIM.d", "6.11"),
    "topmetal1_space_mim": _rule(0.60, "MIM.e", "6.11"),
    "mim_area_min": _rule(1.30, "MIM.f", "6.11"),
    "mim_area_max": _rule(5625.0, "MIM.g", "6.11"),
    "hbt_tie_psd_enclosure": _rule(0.20, "npnG2.c", "6.1.3"),
    "hbt_space_nwell": _rule(1.21, "npnG2.d", "6.1.3"),
    "hbt_space_cont": _rule(0.27, "npnG2.e", "6.1.3"),
    "hbt_emitter_length": _rule(0.90, "npn13G2.a", "6.1.3"),
    "tie_extension_cont": _rule(6.00, "LU.d1", "7.2.2"),
    "psd_space": _rule(0.31, "pSD.b", "5.10"),
    "salblock_width": _rule(0.42, "Sal.a", "5.13"),
    "salblock_space": _rule(0.42, "Sal.b", "5.13"),
    "salblock_extension_poly": _rule(0.20, "Sal.c", "5.13"),
    "salblock_space_cont": _rule(0.20, "Sal.e", "5.13"),
    "extblock_space": _rule(0.31, "EXTB.b", "5.12"),
    "rsil_width": _rule(0.50, "Rsil.a", "6.2"),
    "rsil_res_space_cont": _rule(0.12, "Rsil.b", "6.2"),
    "rsil_psd_space": _rule(0.18, "Rsil.d", "6.2"),
    "rsil_extblock_enclosure": _rule(0.18, "Rsil.e", "6.2"),
    "rsil_length": _rule(0.50, "Rsil.f", "6.2"),
    "rppd_width": _rule(0.50, "Rppd.a", "6.3"),
    "rppd_psd_enclosure": _rule(0.18, "Rppd.b", "6.3"),
    "rppd_salblock_space_cont": _rule(0.20, "Rppd.c", "6.3"),
    "rppd_extblock_enclosure": _rule(0.18, "Rppd.d", "6.3"),
    "rppd_salblock_length": _rule(0.50, "Rppd.e", "6.3"),
}

# npn13G2 emitter window, SG13G2 Layout Rules, section 6.1.1
EMITTER_WIDTH = 0.07
EMITTER_LENGTH = 0.90
EMITTER_COUNT_MAX = 10


def rule(name):
    return RULES[name].value


def snap(value):
    grid = rule("grid")
    return round(round(value / grid) * grid, 4)
