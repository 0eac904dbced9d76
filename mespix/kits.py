# ----------------------------------------------------------------------
# kits.py                          rules, devices and GDS layers of each kit
# ----------------------------------------------------------------------
"""The process kits that mespix draws on, the rule values its primitives use and the GDS layers its checks read."""

from __future__ import annotations

from dataclasses import dataclass, field


class UnknownKit(ValueError):
    pass


@dataclass(frozen=True)
class Wire:
    width: float
    spacing: float
    area: float = 0.0


@dataclass(frozen=True)
class Via:
    size: float                 # the contact area as drawn, cuts included
    lower_margin: float
    upper_margin: float
    pitch: float                # centre to centre of two separate contacts in a row
    spacing: float = 0.0        # between the cuts of one contact, where the writer draws each cut
    array_spacing: float = 0.0  # between the cuts of an array larger than array_above in both directions
    array_above: int = 0


@dataclass(frozen=True)
class Layers:
    gds: dict                                    # name -> (layer, datatype)
    stack: tuple                                 # conductors and cuts from the tap contact upwards
    texts: dict = field(default_factory=dict)    # conductor -> GDS layers of its labels and pins
    plates: dict = field(default_factory=dict)   # cut -> plate it joins where it lands on one, or (plate, own cut)
    derived: dict = field(default_factory=dict)  # name -> layer it stands for, or (layer, operation, layer)


@dataclass(frozen=True)
class Kit:
    name: str
    devices: dict
    wires: dict
    vias: dict
    rules: dict = field(default_factory=dict)
    grid: float = 0.005
    layers: Layers | None = None
    stack: tuple = ()          # wiring layers from the lowest upwards, for via stacks
    tap_path: tuple = ()       # layers between a tap or diffusion contact and metal1
    mim_plates: tuple = ()     # bottom and top plate layers of the MiM capacitor
    layer_properties: str = "" # KLayout layer colours, under PDK_ROOT
    magic_rc: str = ""         # Magic start-up file of the kit, under PDK_ROOT
    thick_oxide: dict = field(default_factory=dict)    # transistor kind -> its thick-oxide kind

    def wire(self, layer: str) -> Wire:
        try:
            return self.wires[layer]
        except KeyError:
            raise KeyError(f"kit {self.name} has no wiring layer {layer}") from None

    def via(self, lower: str, upper: str) -> Via:
        try:
            return self.vias[lower, upper]
        except KeyError:
            raise KeyError(f"kit {self.name} has no contact from {lower} to {upper}") from None

    def device(self, kind: str) -> str:
        try:
            return self.devices[kind]
        except KeyError:
            raise KeyError(f"kit {self.name} has no device kind {kind}") from None

    def thick(self, kind: str) -> str:
        """The thick-oxide kind of transistor kind KIND."""
        try:
            return self.thick_oxide[kind]
        except KeyError:
            raise KeyError(f"kit {self.name} has no thick-oxide {kind}") from None

    def polarity(self, kind: str) -> str:
        """The thin-oxide kind that sets the implants, well and body of transistor kind KIND."""
        return next((thin for thin, thick in self.thick_oxide.items() if thick == kind), kind)

    def transistors(self, polarity: str) -> list[str]:
        """Device names of every transistor kind of POLARITY, the thin-oxide one first."""
        kinds = [polarity] + [thick for thin, thick in self.thick_oxide.items() if thin == polarity]
        return [self.devices[kind] for kind in kinds if kind in self.devices]

    def snap(self, value: float) -> float:
        return round(round(value / self.grid) * self.grid, 6)


# ----------------------------------------------------------------------
# SKY130
# ----------------------------------------------------------------------

SKY130 = Kit(
    name="sky130",
    devices={
        "nfet": "sky130_fd_pr__nfet_01v8",
        "pfet": "sky130_fd_pr__pfet_01v8",
        "mim":  "sky130_fd_pr__cap_mim_m3_1",
    },
    wires={
        "li":     Wire(0.17, 0.17),
        "metal1": Wire(0.14, 0.14, 0.083),
        "metal2": Wire(0.14, 0.14, 0.0676),
        "metal3": Wire(0.30, 0.30, 0.24),
        "metal4": Wire(0.30, 0.30, 0.24),
        "metal5": Wire(1.60, 1.60, 4.0),
        "poly":   Wire(0.15, 0.21),
        "ptap":   Wire(0.29, 0.27),
        "ntap":   Wire(0.29, 0.27),
        "ndiode": Wire(0.45, 0.27),
    },
    vias={
        ("poly", "li"):       Via(0.17, 0.08, 0.08, 0.51),
        ("ptap", "li"):       Via(0.17, 0.12, 0.08, 0.51),
        ("ntap", "li"):       Via(0.17, 0.12, 0.08, 0.51),
        ("ndiode", "li"):     Via(0.17, 0.12, 0.08, 0.51),
        ("li", "metal1"):     Via(0.17, 0.0, 0.06, 0.46),
        ("metal1", "metal2"): Via(0.26, 0.03, 0.03, 0.46),
        ("metal2", "metal3"): Via(0.28, 0.045, 0.045, 0.58),
        ("metal3", "metal4"): Via(0.32, 0.03, 0.03, 0.64),
        ("metal4", "metal5"): Via(1.18, 0.0, 0.0, 2.8),
    },
    rules={
        "nwell_width":         0.84,
        "nwell_spacing":       1.27,
        "nwell_over_ntap":     0.18,
        "nwell_over_pdiff":    0.18,
        "nwell_to_ndiff":      0.34,
        "tap_spacing":         0.27,
        "ptap_to_nwell":       0.13,
        "min_width_nfet":      0.42,
        "min_width_pfet":      0.42,
        "min_length_nfet":     0.15,
        "min_length_pfet":     0.15,
        "diff_spacing":        0.27,
        "mim_plate_spacing":   1.48,
        "mim_to_bottom_metal": 1.34,
        "mim_to_bottom_via":   0.1,
        "mim_to_top_metal":    0.0,      # the rules set no metal4 to capm space
        "bottom_wide_spacing": 0.4,      # beside metal3 wider than 3 um (met3.3d)
        "tap_width":           0.15,     # diff and tap (difftap.1)
    },
    layers=Layers(
        gds={
            "nwell":    (64, 20),
            "diff":     (65, 20),
            "tap":      (65, 44),
            "poly":     (66, 20),
            "nimplant": (93, 44),
            "pimplant": (94, 20),
            "licon":    (66, 44),
            "li":       (67, 20),
            "mcon":     (67, 44),
            "metal1":   (68, 20),
            "via1":     (68, 44),
            "metal2":   (69, 20),
            "via2":     (69, 44),
            "metal3":   (70, 20),
            "via3":     (70, 44),
            "metal4":   (71, 20),
            "mim":      (89, 44),
        },
        stack=("tap", "licon", "li", "mcon", "metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4"),
        texts={
            "li":     ((67, 5), (67, 16)),
            "metal1": ((68, 5), (68, 16)),
            "metal2": ((69, 5), (69, 16)),
            "metal3": ((70, 5), (70, 16)),
            "metal4": ((71, 5), (71, 16)),
        },
        plates={"via3": "mim"},
    ),
    stack=("li", "metal1", "metal2", "metal3", "metal4", "metal5"),
    tap_path=("li",),
    mim_plates=("metal3", "metal4"),
    layer_properties="sky130A/libs.tech/klayout/tech/sky130A.lyp",
    magic_rc="sky130A/libs.tech/magic/sky130A.magicrc",
)


# ----------------------------------------------------------------------
# SG13G2
# ----------------------------------------------------------------------

# Values by rule name of "SG13G2 Layout Rules". A contact's margins are the endcap
# enclosures (M1.c1, V1.c1, M2.c1) on every side, so that any side may end a wire.
SG13G2 = Kit(
    name="sg13g2",
    devices={
        "nfet":       "sg13_lv_nmos",
        "pfet":       "sg13_lv_pmos",
        "nfet_thick": "sg13_hv_nmos",
        "pfet_thick": "sg13_hv_pmos",
        "mim":        "cap_cmim",
        "photodiode": "dantenna",
    },
    wires={
        "metal1":    Wire(0.16, 0.18, 0.09),
        "metal2":    Wire(0.20, 0.21, 0.144),
        "metal3":    Wire(0.20, 0.21, 0.144),
        "metal4":    Wire(0.20, 0.21, 0.144),
        "metal5":    Wire(0.20, 0.21, 0.144),
        "topmetal1": Wire(1.64, 1.64),
        "poly":      Wire(0.13, 0.18, 0.09),
        "ptap":      Wire(0.25, 0.21, 0.25),    # pSD.a and pSD.k, with pSD 0.03 beyond the Activ (pSD.c1)
        "ntap":      Wire(0.15, 0.21, 0.122),
        "ndiode":    Wire(0.15, 0.21, 0.122),
    },
    vias={
        ("poly", "metal1"):      Via(0.16, 0.07, 0.05, 0.48, 0.18, 0.20, 4),
        ("ptap", "metal1"):      Via(0.16, 0.07, 0.05, 0.51, 0.18, 0.20, 4),
        ("ntap", "metal1"):      Via(0.16, 0.07, 0.05, 0.51, 0.18, 0.20, 4),
        ("ndiode", "metal1"):    Via(0.16, 0.07, 0.05, 0.51, 0.18, 0.20, 4),
        ("metal1", "metal2"):    Via(0.19, 0.05, 0.05, 0.50, 0.22, 0.29, 3),
        ("metal2", "metal3"):    Via(0.19, 0.05, 0.05, 0.50, 0.22, 0.29, 3),
        ("metal3", "metal4"):    Via(0.19, 0.05, 0.05, 0.50, 0.22, 0.29, 3),
        ("metal4", "metal5"):    Via(0.19, 0.05, 0.05, 0.50, 0.22, 0.29, 3),
        ("metal5", "topmetal1"): Via(0.42, 0.10, 0.42, 3.28, 0.42, 0.42, 0),    # pitch of two TopMetal1 wires (TM1.a, TM1.b)
    },
    rules={
        "nwell_width":         0.62,     # NW.a
        "nwell_spacing":       1.80,     # wells on different nets (NW.b1)
        "nwell_over_ntap":     0.24,     # NW.e
        "nwell_over_pdiff":    0.31,     # NW.c
        "nwell_to_ndiff":      0.31,     # NW.d
        "tap_spacing":         0.21,     # Act.b
        "ptap_to_nwell":       0.24,     # NW.f
        "min_width_nfet":      0.15,
        "min_width_pfet":      0.15,
        "min_length_nfet":     0.13,
        "min_length_pfet":     0.13,
        "diff_spacing":        0.21,
        "mim_plate_spacing":   0.60,     # MIM.b
        "mim_to_bottom_metal": 0.81,     # Metal5 beyond the MIM (MIM.c) and the Metal5 space (Mn.b)
        "mim_to_bottom_via":   0.0,      # the rules set no MIM to Via4 space
        "mim_to_top_metal":    0.60,     # TopMetal1 outside a MIM (MIM.e)
        "bottom_wide_spacing": 0.60,     # beside Metal5 wider than 10 um (Mn.f)
        "tap_width":           0.15,     # Act.a

        # thick-oxide devices, sizes from the PCells' Wmin and Lmin
        "min_width_nfet_thick":  0.30,
        "min_width_pfet_thick":  0.30,
        "min_length_nfet_thick": 0.45,
        "min_length_pfet_thick": 0.40,
        "thick_oxide_over_diff": 0.27,   # TGO.a
        "thick_oxide_to_diff":   0.27,   # thin-oxide Activ (TGO.b)
        "thick_oxide_over_gate": 0.34,   # TGO.c
        "thick_oxide_to_gate":   0.34,   # thin-oxide gates (TGO.d)
        "thick_oxide_spacing":   0.86,   # closer oxides are merged (TGO.e)
        "thick_oxide_width":     0.86,   # TGO.f
    },
    layers=Layers(
        gds={
            "activ":       (1, 0),
            "gatpoly":     (5, 0),
            "cont":        (6, 0),
            "nsd":         (7, 0),
            "metal1":      (8, 0),
            "psd":         (14, 0),
            "via1":        (19, 0),
            "metal2":      (10, 0),
            "via2":        (29, 0),
            "metal3":      (30, 0),
            "nwell":       (31, 0),
            "mim":         (36, 0),
            "thickgateox": (44, 0),
            "via3":        (49, 0),
            "metal4":      (50, 0),
            "via4":        (66, 0),
            "metal5":      (67, 0),
            "diode":       (99, 31),
            "topvia1":     (125, 0),
            "topmetal1":   (126, 0),
            "vmim":        (129, 0),
        },
        stack=("tap", "cont", "metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4", "via4", "metal5",
               "topvia1", "topmetal1"),
        texts={
            "metal1":    ((8, 25), (8, 2)),
            "metal2":    ((10, 25), (10, 2)),
            "metal3":    ((30, 25), (30, 2)),
            "metal4":    ((50, 25), (50, 2)),
            "metal5":    ((67, 25), (67, 2)),
            "topmetal1": ((126, 25), (126, 2)),
        },
        plates={"topvia1": ("mim", "vmim")},

        # One Activ layer is both device diffusion and tap, and n+ is Activ without pSD.
        # An Activ piece that GatPoly crosses is a transistor's, so none of it is a tap.
        derived={
            "diff":     ("activ", "overlapping", "gatpoly"),
            "tap":      ("activ", "not_overlapping", "gatpoly"),
            "poly":     "gatpoly",
            "pimplant": "psd",
            "nimplant": ("activ", "not", "psd"),
        },
    ),
    stack=("metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1"),
    tap_path=(),
    mim_plates=("metal5", "topmetal1"),
    layer_properties="ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp",
    magic_rc="ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc",
    thick_oxide={"nfet": "nfet_thick", "pfet": "pfet_thick"},
)


KITS = {kit.name: kit for kit in (SKY130, SG13G2)}


def get_kit(name: str) -> Kit:
    try:
        return KITS[name]
    except KeyError:
        raise UnknownKit(f"unknown kit {name!r}; mespix draws on {', '.join(sorted(KITS))}") from None
