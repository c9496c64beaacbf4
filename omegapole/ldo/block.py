import math
from dataclasses import dataclass, field

from omegapole.ldo import buffer
from omegapole.ldo.circuit import Mos

NMOS, PMOS = buffer.NMOS, buffer.PMOS
FINGER_UM = 5.0                   # finger of the wide non-mirror devices
MIM_PF_UM2 = 1.5e-3               # cap_cmim, typical corner
MIM_PF_UM = 40e-6                 # cap_cmim perimeter term
MIM_MAX_PF = 8.0
RPPD_OHM_SQ = 260.0
RPPD_W_UM = 0.5
GRID_UM = 0.005

# Loads of the sweep: log-spaced from 0.1 to 5 mA with the geometric middle as the fourth point
LOADS_A = tuple(round(1e-4 * 50 ** (index / 6), 9) for index in range(7))

PORTS = {
    "ldo": ["VIN", "VSS", "VOUT", "VREF", "IBIAS", "VG_DRV", "VG", "X_DRV", "X", "EA_DRV", "VMIR"],
    "ldo_pass": ["VIN", "VG", "VOUT", "SNS", "SNS2"],
    "ldo_cap": ["PLUS", "MINUS"],
    "ldo_essf_adaptive": ["VIN", "VSS", "IN", "OUT", "PB", "NB", "VB", "X_DRV", "X"],
}


@dataclass
class Res:
    name: str
    a: str
    b: str
    ohm: float
    w_um: float = RPPD_W_UM
    model: str = "rppd"

    @property
    def l_um(self):
        return round(self.ohm / RPPD_OHM_SQ * self.w_um / GRID_UM) * GRID_UM

    def to_json(self):
        return {"name": self.name, "model": self.model, "pins": {"a": self.a, "b": self.b, "bn": "VSS"},
                "w_um": self.w_um, "l_um": round(self.l_um, 4), "ohm": self.ohm}


@dataclass
class Cap:
    name: str
    plus: str
    minus: str
    pf: float
    model: str = "cap_cmim"

    @property
    def side_um(self):
        """Side of a square unit with pf of area and perimeter capacitance."""
        a, b, c = MIM_PF_UM2, 4 * MIM_PF_UM, -self.pf
        side = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
        return round(side / GRID_UM) * GRID_UM

    def to_json(self):
        if self.pf > MIM_MAX_PF:
            raise ValueError(f"{self.name}: {self.pf} pF is above the {MIM_MAX_PF} pF of one cap_cmim")
        side = round(self.side_um, 4)
        return {"name": self.name, "model": self.model, "pins": {"plus": self.plus, "minus": self.minus},
                "w_um": side, "l_um": side, "pf": self.pf}


@dataclass
class Inst:
    name: str
    cell: str
    pins: list

    def to_json(self):
        return {"name": self.name, "cell": self.cell, "pins": list(self.pins)}


@dataclass
class Cell:
    name: str
    ports: list
    devices: list = field(default_factory=list)

    def to_json(self):
        return {"name": self.name, "ports": self.ports, "devices": [device.to_json() for device in self.devices]}


def caps(prefix, plus, minus, pf):
    """Equal cap_cmim units of at most MIM_MAX_PF, repeated instances."""
    count = math.ceil(pf / MIM_MAX_PF - 1e-9)
    return [Cap(f"{prefix}{index}" if count > 1 else prefix, plus, minus, pf / count) for index in range(count)]


# DESIGN CHOICES

@dataclass(frozen=True)
class Choices:
    """Sizes of the regulator in units of the adaptive mirror (one NMOS and one PMOS unit of buffer.Sizer)."""
    pass_w_um: float = 250.0          # MP, 125 fingers of 2 um
    pass_fingers: int = 125
    sense_w_um: float = 2.0           # MPS and MPS2, one finger of MP each
    fixed_share: float = 0.3          # MPI0 as a fraction of a PMOS unit: the fixed part of the adaptive unit
    i1_sink_units: int = 6            # MN1 carries I1 + I2
    i2_units: int = 3                 # MP2
    replica_units: int = 1            # M1R, its sink MN1R and the VMIR feed MPF
    gain_load_units: int = 3          # MNRD, in units of the sense current alone
    follower_units: int = 3           # MN3
    m1_fingers: int = 36              # M1, 5 um fingers, L = 0.4 um; M1R is a third of it
    m2_fingers: int = 3               # M2, 5 um fingers, L = 0.45 um; M2R is a third of it
    ra2_fingers: int = 16             # MRD, 5 um fingers, L = 0.4 um
    ra2_coupling_pf: float = 16.0     # CA2
    vr_clamp: bool = True             # the pair that pulls VR down to its rest level
    clamp_replica_units: int = 1      # MNRDR, the replica of MNRD that sets VRR through MRDR
    clamp_pair_fingers: int = 8       # MCB against the single finger of MCA, 5 um fingers, L = 1 um
    clamp_tail_units: int = 2         # MCT, the most the clamp takes from VR, in units of the sense current
    vg_boost: bool = True             # MB pulls VG down while VOUT sits below its filtered reference
    boost_fingers: int = 64           # MB, 5 um fingers, L = 1 um, against the single finger of MBR
    boost_bias_w_um: float = 0.3      # MPBB on PB0, about 0.3 % of IBIAS into MBR
    boost_bias_l_um: float = 8.0
    boost_balance_share: float = 1.0  # MPBC on PB0 into VG, a fraction of a PMOS unit
    boost_filter_ohm: float = 200e3   # RB
    boost_filter_pf: float = 5.0      # CB
    vb1_foot_fingers: int = 8         # MBS1, 5 um fingers, L = 1 um
    m3_fingers: int = 4               # M3, 5 um fingers, L = 0.45 um
    level_shift: bool = True          # RLS and its current between VBUF and the E-SSF input
    shift_ohm: float = 40e3           # RLS
    shift_bypass_pf: float = 1.0      # CLS
    vb2_foot_fingers: int = 20        # MBS2, 5 um fingers, L = 1 um
    x_comp_pf: float = 1.2            # CX on the gate of M6
    filter_ohm: float = 200e3         # RF, RF2
    filter_pf: float = 2.0            # CF, CF2
    divider_ohm: float = 120e3        # R1 = R2
    ea_input_w_um: float = 20.0       # MEA1, MEA2, L = 2 um, 4 fingers
    ea_load_w_um: float = 4.0         # MEAN1, MEAN2, L = 2 um
    ea_tail_share: float = 0.8        # MEAT as a fraction of a PMOS unit
    ea_follower_w_um: float = 10.0    # MEAF, L = 0.6 um, 2 fingers
    ea_comp_pf: float = 8.0           # CC, slow enough that the EA does not wind VMIR up on a load release
    c1_pf: float = 2.0                # C1 on VMIR
    # E-SSF
    essf_top_units: int = 10          # MT
    essf_x_units: int = 2             # MXS, the X source
    essf_follower_units: int = 6      # M4's share of the Y sink
    essf_m4_fingers: int = 16         # M4, 5 um fingers, L = 0.4 um
    essf_m5_fingers: int = 2          # M5, 5 um fingers, L = 0.45 um
    essf_m6_fingers: int = 2          # M6, 6 um fingers, L = 1 um
    essf_sink_l_um: float = 1.5       # MYS and its diode MNBY
    essf_cascode_fingers: int = 12    # MXC, 5 um fingers, L = 0.6 um
    essf_cascode_bias_w_um: float = 4.0   # MPC, L = 2 um


class Block:
    """The regulator as drawn from the choices, in cells that the emitter writes."""

    def __init__(self, chip, unit_widths, mirror_l_um=1.0, choices=Choices()):
        self.chip, self.choices = chip, choices
        self.wn, self.wp = unit_widths
        self.mirror_l = mirror_l_um

    def _mos(self, name, model, pins, w_um, l_um, ng):
        d, g, s, b = pins
        return Mos(name, model, d, g, s, b, round(w_um, 4), l_um, ng)

    def _unit(self, name, model, pins, units):
        width = self.wn if model == NMOS else self.wp
        return self._mos(name, model, pins, width * units, self.mirror_l, units * buffer.unit_fingers(width))

    def _fingers(self, name, model, pins, fingers, l_um, finger_um=FINGER_UM):
        return self._mos(name, model, pins, finger_um * fingers, l_um, fingers)

    # CELLS

    def boost_devices(self):
        # MB sits in weak inversion at rest. When VOUT falls faster than VBF can follow, MB pulls VG down
        # directly, so MP turns on without waiting for VA2 to slew through CA2. MBR stands on VMIR rather
        # than VOUT: with a reference on VOUT, VBF follows an overshoot up and MB then holds VOUT high.
        # MPBC returns more than MB's rest current to VG, because the E-SSF's M5 has no room to give at
        # the light load.
        c, f = self.choices, self._fingers
        return [
            self._mos("MPBB", PMOS, ("VBD", "PB0", "VIN", "VIN"), c.boost_bias_w_um, c.boost_bias_l_um, 1),
            f("MBR", NMOS, ("VBD", "VBD", "VMIR", "VSS"), 1, 1.0),
            Res("RB", "VBD", "VBF", c.boost_filter_ohm),
            *caps("CB", "VBF", "VSS", c.boost_filter_pf),
            f("MB", NMOS, ("VG", "VBF", "VOUT", "VSS"), c.boost_fingers, 1.0),
            self._mos("MPBC", PMOS, ("VG", "PB0", "VIN", "VIN"), self.wp * c.boost_balance_share, self.mirror_l, 1),
        ]

    def clamp_devices(self):
        # MRD only sources current, and after a large swing of VA2 the charge left on CA2 holds VR above
        # its rest level with MRD off, which leaves VA2 unloaded. MCA pulls VR back once it rises above the
        # replica level VRR. Its current is capped by the tail because a stronger pull holds VR down while
        # VA2 must rise on a falling load edge, and the loop then falls into a slow limit cycle.
        c, u, f = self.choices, self._unit, self._fingers
        replica_fingers = round(c.ra2_fingers * c.clamp_replica_units / c.gain_load_units)
        return [
            f("MRDR", PMOS, ("VRR", "VRR", "VIN", "VIN"), replica_fingers, 0.4),
            u("MNRDR", NMOS, ("VRR", "NSF", "VSS", "VSS"), c.clamp_replica_units),
            f("MCA", NMOS, ("VR", "VR", "VRT", "VSS"), 1, 1.0),
            f("MCB", NMOS, ("VIN", "VRR", "VRT", "VSS"), c.clamp_pair_fingers, 1.0),
            u("MCT", NMOS, ("VRT", "NSF", "VSS", "VSS"), c.clamp_tail_units),
        ]

    def essf(self):
        c, u = self.choices, self._unit
        sink_units = c.essf_follower_units + c.essf_x_units
        devices = [
            u("MT", PMOS, ("OUT", "PB", "VIN", "VIN"), c.essf_top_units),
            u("MXS", PMOS, ("XC", "PB", "VIN", "VIN"), c.essf_x_units),
            self._fingers("MXC", PMOS, ("X_DRV", "PC", "XC", "VIN"), c.essf_cascode_fingers, 0.6),
            self._mos("MPC", PMOS, ("PC", "PC", "VIN", "VIN"), c.essf_cascode_bias_w_um, 2.0, 1),
            u("MPCN", NMOS, ("PC", "NB", "VSS", "VSS"), 1),
            u("MNCP", PMOS, ("NBY", "PB", "VIN", "VIN"), 1),
            self._mos("MNBY", NMOS, ("NBY", "NBY", "VSS", "VSS"), self.wn, c.essf_sink_l_um, 1),
            self._fingers("M4", PMOS, ("Y", "IN", "OUT", "OUT"), c.essf_m4_fingers, 0.4),
            self._fingers("M5", NMOS, ("X_DRV", "VB", "Y", "VSS"), c.essf_m5_fingers, 0.45),
            self._mos("MYS", NMOS, ("Y", "NBY", "VSS", "VSS"), self.wn * sink_units, c.essf_sink_l_um, sink_units),
            self._fingers("M6", NMOS, ("OUT", "X", "VSS", "VSS"), c.essf_m6_fingers, 1.0, finger_um=6.0),
        ]
        return devices

    def cells(self):
        c, u, f = self.choices, self._unit, self._fingers
        cl_pf = self.chip.cl * 1e12
        sense = self._mos("MPS", PMOS, ("SNS", "VG", "VIN", "VIN"), c.sense_w_um, 0.4, 1)
        passes = Cell("ldo_pass", PORTS["ldo_pass"], [
            self._mos("MP", PMOS, ("VOUT", "VG", "VIN", "VIN"), c.pass_w_um, 0.4, c.pass_fingers),
            sense,
            self._mos("MPS2", PMOS, ("SNS2", "VG", "VIN", "VIN"), c.sense_w_um, 0.4, 1),
        ])
        cap = Cell("ldo_cap", PORTS["ldo_cap"], caps("CL", "PLUS", "MINUS", cl_pf))

        m1_w = FINGER_UM * c.m1_fingers
        m2_w = FINGER_UM * c.m2_fingers
        top = [
            # REFERENCE AND ADAPTIVE BIAS
            u("MNB", NMOS, ("IBIAS", "IBIAS", "VSS", "VSS"), 1),
            u("MNB0", NMOS, ("PB0", "IBIAS", "VSS", "VSS"), 1),
            u("MPB0", PMOS, ("PB0", "PB0", "VIN", "VIN"), 1),
            self._mos("MPI0", PMOS, ("NBIAS", "PB0", "VIN", "VIN"), self.wp * c.fixed_share, self.mirror_l, 1),
            u("MNBIAS", NMOS, ("NBIAS", "NBIAS", "VSS", "VSS"), 1),
            u("MNP", NMOS, ("PBIAS", "NBIAS", "VSS", "VSS"), 1),
            u("MPBIAS", PMOS, ("PBIAS", "PBIAS", "VIN", "VIN"), 1),
            u("MNSN", NMOS, ("SNS2", "SNS2", "VSS", "VSS"), 1),
            Res("RF", "NBIAS", "NBF", c.filter_ohm),
            *caps("CF", "NBF", "VSS", c.filter_pf),
            Res("RF2", "SNS2", "NSF", c.filter_ohm),
            *caps("CF2", "NSF", "VSS", c.filter_pf),
            Inst("XPASS", "ldo_pass", ["VIN", "VG", "VOUT", "NBIAS", "SNS2"]),
            # FVF
            f("M1", PMOS, ("VA1", "VSET", "VOUT", "VOUT"), c.m1_fingers, 0.4),
            u("MN1", NMOS, ("VA1", "NBIAS", "VSS", "VSS"), c.i1_sink_units),
            f("M2", NMOS, ("VA2", "VB1", "VA1", "VSS"), c.m2_fingers, 0.45),
            u("MP2", PMOS, ("VA2", "PBIAS", "VIN", "VIN"), c.i2_units),
            *caps("CA2", "VA2", "VR", c.ra2_coupling_pf),
            f("MRD", PMOS, ("VR", "VR", "VIN", "VIN"), c.ra2_fingers, 0.4),
            u("MNRD", NMOS, ("VR", "NSF", "VSS", "VSS"), c.gain_load_units),
            # VR CLAMP
            *(self.clamp_devices() if c.vr_clamp else []),
            # VG BOOST
            *(self.boost_devices() if c.vg_boost else []),
            # REPLICA OF M1 AND THE VMIR FEED
            self._mos("M1R", PMOS, ("VSET", "VSET", "VMIR", "VMIR"), m1_w / 3, 0.4, c.m1_fingers // 3),
            u("MN1R", NMOS, ("VSET", "NBIAS", "VSS", "VSS"), c.replica_units),
            u("MPF", PMOS, ("VMIR", "PBIAS", "VIN", "VIN"), c.replica_units),
            # VB1
            u("MPVB1", PMOS, ("VB1", "PBIAS", "VIN", "VIN"), 1),
            self._mos("M2R", NMOS, ("VB1", "VB1", "VA1R", "VSS"), m2_w / 3, 0.45, max(1, c.m2_fingers // 3)),
            f("MBS1", NMOS, ("VA1R", "VA1R", "VSS", "VSS"), c.vb1_foot_fingers, 1.0),
            # BUFFER M3 AND LEVEL SHIFT
            f("M3", NMOS, ("VIN", "VA2", "VBUF", "VSS"), c.m3_fingers, 0.45),
            u("MN3", NMOS, ("VBUF", "NBF", "VSS", "VSS"), c.follower_units),
            *([u("MNLS", NMOS, ("VBUF", "IBIAS", "VSS", "VSS"), 1),
               u("MPLS", PMOS, ("VLS", "PB0", "VIN", "VIN"), 1),
               Res("RLS", "VLS", "VBUF", c.shift_ohm),
               *caps("CLS", "VLS", "VBUF", c.shift_bypass_pf)] if c.level_shift else []),
            # E-SSF
            Inst("XESSF", "ldo_essf_adaptive", ["VIN", "VSS", "VLS" if c.level_shift else "VBUF", "VG_DRV",
                                                "PBIAS", "NBIAS", "VB2", "X_DRV", "X"]),
            *caps("CX", "X", "VSS", c.x_comp_pf),
            u("MPVB2", PMOS, ("VB2", "PBIAS", "VIN", "VIN"), 1),
            f("M5R", NMOS, ("VB2", "VB2", "YR", "VSS"), max(1, c.essf_m5_fingers // 2), 0.45),
            f("MBS2", NMOS, ("YR", "YR", "VSS", "VSS"), c.vb2_foot_fingers, 1.0),
            # ERROR AMPLIFIER
            self._mos("MEAT", PMOS, ("EAT", "PB0", "VIN", "VIN"), self.wp * c.ea_tail_share, self.mirror_l, 2),
            self._mos("MEA1", PMOS, ("EAD", "VREF", "EAT", "EAT"), c.ea_input_w_um, 2.0, 4),
            self._mos("MEA2", PMOS, ("EAO", "FB", "EAT", "EAT"), c.ea_input_w_um, 2.0, 4),
            self._mos("MEAN1", NMOS, ("EAD", "EAD", "VSS", "VSS"), c.ea_load_w_um, 2.0, 1),
            self._mos("MEAN2", NMOS, ("EAO", "EAD", "VSS", "VSS"), c.ea_load_w_um, 2.0, 1),
            *caps("CC", "EAO", "VSS", c.ea_comp_pf),
            self._mos("MEAF", PMOS, ("VSS", "EAO", "EA_DRV", "EA_DRV"), c.ea_follower_w_um, 0.6, 2),
            u("MEAFT", PMOS, ("EA_DRV", "PB0", "VIN", "VIN"), 1),
            *caps("C1", "VMIR", "VSS", c.c1_pf),
            # DIVIDER AND LOAD CAPACITOR
            Res("R1", "VOUT", "FB", c.divider_ohm),
            Res("R2", "FB", "VSS", c.divider_ohm),
            Inst("XCAP", "ldo_cap", ["VOUT", "VSS"]),
        ]
        essf = Cell("ldo_essf_adaptive", PORTS["ldo_essf_adaptive"], self.essf())
        return [passes, cap, essf, Cell("ldo", PORTS["ldo"], top)]
