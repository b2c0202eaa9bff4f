from dataclasses import dataclass, field

GRID = 0.005


def snap(value: float) -> float:
    return round(round(value / GRID) * GRID, 4)


def on_grid(value: float) -> bool:
    return abs(value / GRID - round(value / GRID)) < 1e-6


class KitError(ValueError):
    pass


# GDS LAYERS
SKY130_LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "polyres": (66, 13),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "rpm": (86, 20),
    "urpm": (79, 20),
    "pnpid": (82, 44),
    "li1": (67, 20),
    "li1.label": (67, 5),
    "li1.pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.label": (68, 5),
    "met1.pin": (68, 16),
    "via1": (68, 44),
    "met2": (69, 20),
    "met2.label": (69, 5),
    "met2.pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3.label": (70, 5),
    "met3.pin": (70, 16),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4.label": (71, 5),
    "met4.pin": (71, 16),
    "capm": (89, 44),
    "boundary": (235, 4),
    "text": (83, 44),  # comment text, which DRC and LVS leave alone
}

# DESIGN RULES (um)
SKY130_RULES = {
    "diff.width": 0.15,
    "diff.space": 0.27,
    "poly.width": 0.15,
    "poly.space": 0.21,
    "poly.endcap": 0.13,
    "poly.diff_extension": 0.25,
    "licon.size": 0.17,
    "licon.space": 0.17,
    "licon.diff_enclosure": 0.06,
    "licon.tap_enclosure": 0.12,
    "licon.poly_enclosure": 0.05,
    "licon.poly_enclosure_ends": 0.08,
    "licon.gate_space": 0.055,
    "licon.poly_to_diff": 0.19,
    "npc.enclosure": 0.1,
    "li1.width": 0.17,
    "li1.space": 0.17,
    "li1.licon_enclosure": 0.08,
    "mcon.size": 0.17,
    "mcon.space": 0.19,
    "met1.width": 0.14,
    "met1.space": 0.14,
    "met1.mcon_enclosure": 0.03,
    "met1.mcon_enclosure_ends": 0.06,
    "via1.size": 0.15,
    "via1.space": 0.17,
    "via1.enclosure": 0.055,
    "via1.enclosure_ends": 0.085,
    "met2.width": 0.14,
    "met2.space": 0.14,
    "implant.enclosure": 0.125,
    "implant.width": 0.38,
    "nwell.width": 0.84,
    "nwell.space": 1.27,
    "nwell.pdiff_enclosure": 0.18,
    "nwell.ndiff_space": 0.34,
    "mos.min_w": 0.42,
    "mos.min_l": 0.15,
    "latchup.tap_reach": 15.0,       # LU.2 and LU.3, from the centre of a tap licon to any diffusion
    "polyres.widths": (0.35, 0.69, 1.41, 2.85, 5.73),
    "polyres.min_l": 0.51,           # Magic checks P+ poly.1a on the body, which is the marker less 0.16
    "polyres.head": 2.08,            # poly beyond the body marker, licon.1c plus li.5
    "polyres.slot_width": 0.19,
    "polyres.slot_length": 2.0,
    "polyres.slot_space": 0.52,
    "polyres.slot_enclosure": 0.08,
    "polyres.space": 0.48,
    "polyres.diff_space": 0.48,
    "polyres.npc_enclosure": 0.095,
    "polyres.psdm_enclosure": 0.125,
    "polyres.rpm_enclosure": 0.2,
    "rpm.width": 1.27,
    "diff.tap_space": 0.27,
    "tap.nwell_space": 0.13,
    "nwell.ntap_enclosure": 0.18,
    "via2.size": 0.2,
    "via2.space": 0.2,
    "via2.enclosure": 0.04,          # by met2
    "via2.enclosure_ends": 0.085,
    "met3.via2_enclosure": 0.065,
    "met3.width": 0.3,
    "met3.space": 0.3,
    "li1.min_area": 0.0561,
    "met1.min_area": 0.083,
    "met2.min_area": 0.0676,
    "met3.min_area": 0.24,
    "ring.gap": 0.4,                 # inner bounding box to the ring implant, more than psdm.1 and nsdm.1
    "via3.size": 0.2,
    "via3.space": 0.2,
    "met4.via3_enclosure": 0.065,
    "capm.space": 0.84,
    "capm.met3_enclosure": 0.14,
    "capm.via3_enclosure": 0.14,
    "mim.min_side": 2.0,   # the kit's device generator limits
    "mim.max_side": 30.0,
}


@dataclass(frozen=True)
class Technology:
    name: str
    layers: dict = field(repr=False)
    rules: dict = field(repr=False)
    models: dict = field(repr=False)
    model_library: str

    def layer(self, name: str) -> tuple[int, int]:
        return self.layers[name]

    def rule(self, name: str) -> float:
        return self.rules[name]

    def model(self, device: str) -> str:
        return self.models[device]


SKY130 = Technology(
    name="sky130",
    layers=SKY130_LAYERS,
    rules=SKY130_RULES,
    models={
        "nfet": "sky130_fd_pr__nfet_01v8",
        "pfet": "sky130_fd_pr__pfet_01v8",
        "res_xhigh_po": "sky130_fd_pr__res_xhigh_po",
        "res_high_po": "sky130_fd_pr__res_high_po",
        "cap_mim": "sky130_fd_pr__cap_mim_m3_1",
        "pnp": "sky130_fd_pr__pnp_05v5",
    },
    model_library="$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice",
)

KITS = {"sky130": SKY130}

SUBSTRATE_NET = "vss"  # the one net that taps the p substrate
LATCHUP_RULE_NAMES = {"n": "LU.2", "p": "LU.3"}  # by the polarity of the diffusion


def technology(kit: str) -> Technology:
    try:
        return KITS[kit]
    except KeyError:
        known = ", ".join(sorted(KITS))
        raise KitError(f"kit '{kit}' is not supported (known kits: {known})") from None
