# ----------------------------------------------------------------------------
# pump_circuit.py   schematic of the RST/TG boost charge pump
# ----------------------------------------------------------------------------
"""Writes the transistor-level schematic of pump_boost from a few sizes.

The pump is a cross-coupled doubler (or two in series) with MIM flying
capacitors and a MIM reservoir, regulated by pulse skipping. Two
comparators, each an amplifier followed by a latch that follows it while
CLK is high, look at a trimmed tap and at a fixed over-voltage tap of one
resistor divider. The clock reaches the flying capacitors, while CLK is
low, only when both taps were below VREF.
"""

import math
from dataclasses import dataclass

NMOS = "sky130_fd_pr__nfet_g5v0d10v5"
NATIVE = "sky130_fd_pr__nfet_05v0_nvt"
PMOS = "sky130_fd_pr__pfet_g5v0d10v5"
MIM = "sky130_fd_pr__cap_mim_m3_1"
RES = "sky130_fd_pr__res_high_po_0p35"

PORTS = ("VDD", "VSS", "VBOOST", "EN", "CLK", "VREF", "T0", "T1", "T2", "T3")

# kit MIM: 2 fF/um2 over (w + 0.15 um)(l + 0.15 um)
MIM_AREA_CAP = 2e-15
MIM_GROW = 0.15

# The layout tiles every capacitor from equal square unit cells.
UNIT_SIDE = 30.0

# high_po at 0.35 um wide, 325 ohm per square in the kit's models. The
# xhigh_po body carries a voltage coefficient whose square overflowed in
# ngspice's first Newton steps at -40 C, which voids a run.
RES_SHEET = 325.0
RES_WIDTH = 0.35

# divider, as fractions of its total resistance
VREF = 1.5
LOWEST = 3.7          # code 0
HIGHEST = 4.3         # code 15
STOP = 4.55           # over-voltage tap
DIVIDER_OHM = 1.2e6
CODES = 16

# phase that drives each bottom plate
PHASE_OF = {"bot1": "ph1", "bot2": "ph2"}

# widest single device in each band of the layout (the substrate band, then
# the PMOS wells by name); a wider device is written as parallel fingers
FINGER_MAX = {None: 24.0, "VDD": 10.0, "VBOOST": 32.0}

# device widths per pF of flying capacitance, and of the well switches
CORE_N_UM_PER_PF = 3.0
CORE_P_UM_PER_PF = 16.0
DRIVER_N_UM_PER_PF = 0.3


@dataclass(frozen=True)
class Sizes:
    cf_pf: float = 5.0          # each flying capacitor
    reservoir_pf: float = 750.0
    stages: int = 1

    def check(self):
        if self.stages not in (1, 2):
            raise ValueError(f"stages = {self.stages}; the pump has one or two stages")
        for name in ("cf_pf", "reservoir_pf"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or math.isnan(value) or value <= 0:
                raise ValueError(f"{name} = {value!r} must be a positive number")
        if self.cf_pf < 0.5 or self.cf_pf > 100:
            raise ValueError(f"cf_pf = {self.cf_pf} is outside 0.5 pF to 100 pF")
        if self.reservoir_pf < 10 * self.cf_pf:
            raise ValueError(f"reservoir_pf = {self.reservoir_pf} is under ten flying capacitors")


def mim_side(picofarad):
    """Side of a square MIM of the given capacitance, um, on the 0.005 um grid."""
    side = math.sqrt(picofarad * 1e-12 / MIM_AREA_CAP) - MIM_GROW
    return round(round(side / 0.005) * 0.005, 3)


def unit_pf():
    """Capacitance of one MIM unit cell."""
    return MIM_AREA_CAP * (UNIT_SIDE + MIM_GROW) ** 2 * 1e12


def unit_cells(picofarad):
    """Whole number of unit cells nearest the capacitance, at least one."""
    return max(1, round(picofarad / unit_pf()))


def mim_area_um2(sizes):
    """Drawn MIM area of the flying capacitors and the reservoir."""
    flying = 2 * sizes.stages * mim_side(sizes.cf_pf) ** 2
    middle = mim_side(middle_pf(sizes)) ** 2 if sizes.stages == 2 else 0.0
    return flying + middle + mim_side(sizes.reservoir_pf) ** 2


def middle_pf(sizes):
    """Reservoir between two stages."""
    return 20 * sizes.cf_pf


def divider():
    """Resistor string from VSS up: (name, fraction) and the tap below each."""
    stop = VREF / STOP
    codes = [VREF / (HIGHEST - code * (HIGHEST - LOWEST) / (CODES - 1))
             for code in range(CODES)]
    # tap k is code 15 - k, so tap 0 (lowest) is the highest level
    taps = sorted(codes)
    pieces = [("RB", stop, "ov")]
    below = stop
    for index, ratio in enumerate(taps):
        pieces.append((f"RT{index}", ratio - below, f"tap{index}"))
        below = ratio
    pieces.append(("RTOP", 1.0 - below, "VBOOST"))
    return pieces


def res_length(ohm):
    return round(round(ohm * RES_WIDTH / RES_SHEET / 0.005) * 0.005, 3)


# ============================================================================
# Netlist lines
# ============================================================================

def _junction(w):
    area = round(w * 0.29, 6)
    perimeter = round(2 * (w + 0.29), 6)
    return f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}"


class Netlist:
    def __init__(self):
        self.lines = []
        self.rounded = []

    def section(self, title):
        self.lines += ["", "* " + "=" * 76, f"* {title}", "* " + "=" * 76]

    def comment(self, text):
        self.lines.append(f"* {text}")

    def mos(self, name, drain, gate, source, bulk, kind, w, l):
        model = {"n": NMOS, "p": PMOS, "native": NATIVE}[kind]
        widest = FINGER_MAX[bulk if kind == "p" else None]
        count = math.ceil(w / widest - 1e-9)
        widths = [round(round(w / count / 0.005) * 0.005, 3)] * (count - 1)
        widths.append(round(w - sum(widths), 3))
        for index, width in enumerate(widths):
            label = name if count == 1 else f"{name}_{index}"
            self.lines.append(f"X{label:<8} {drain:<8} {gate:<8} {source:<8} {bulk:<7} {model} "
                              f"w={width:g} l={l:g} nf=1")
            self.lines.append(f"+ {_junction(width)}")

    def inverter(self, name, out, inp, high="VDD", low="VSS", wn=0.42, wp=1.0, l=0.5):
        self.mos(f"{name}N", out, inp, low, "VSS", "n", wn, l)
        self.mos(f"{name}P", out, inp, high, high, "p", wp, l)

    def _gate(self, name, out, inputs, series, parallel):
        """Static gate: the series devices stack from their rail to out, the
        parallel ones each join out to theirs. Each side is (kind, rail, w)."""
        kind, rail, width = series
        node = rail
        for index, inp in enumerate(inputs):
            drain = out if index == len(inputs) - 1 else f"{name.lower()}_s{index}"
            self.mos(f"{name}{kind.upper()}{index}", drain, inp, node, rail, kind, width, 0.5)
            node = drain
        kind, rail, width = parallel
        for index, inp in enumerate(inputs):
            self.mos(f"{name}{kind.upper()}{index}", out, inp, rail, rail, kind, width, 0.5)

    def nand(self, name, out, inputs, wn=1.0, wp=1.0):
        self._gate(name, out, inputs, ("n", "VSS", wn), ("p", "VDD", wp))

    def nor(self, name, out, inputs, wn=0.42, wp=2.0):
        self._gate(name, out, inputs, ("p", "VDD", wp), ("n", "VSS", wn))

    def tgate(self, name, one, other, on, off):
        """Transmission gate that conducts while on is high and off is low."""
        self.mos(f"{name}N", one, on, other, "VSS", "n", 0.42, 0.5)
        self.mos(f"{name}P", one, off, other, "VDD", "p", 0.42, 0.5)

    def mim(self, name, top, bottom, picofarad):
        cells = unit_cells(picofarad)
        self.lines.append(f"X{name:<8} {top:<8} {bottom:<8} {MIM} w={UNIT_SIDE:g} "
                          f"l={UNIT_SIDE:g} m={cells}")
        self.rounded.append((name, picofarad, cells))

    def res(self, name, high, low, ohm):
        self.lines.append(f"X{name:<8} {high:<8} {low:<8} VSS {RES} l={res_length(ohm):g}")


# ============================================================================
# Blocks
# ============================================================================

def _enable(net):
    net.section("Enable and precharge")
    net.comment("enb drives the precharge gates, which couple to VBOOST, so a weak pull-down")
    net.comment("let each VBOOST step push enb below ground.")
    net.inverter("ENI", "enb", "EN", wn=2.0, wp=4.0)
    net.comment("Native NMOS precharge of VBOOST while EN is low, to VDD less its threshold.")
    net.comment("A PMOS with its well on VBOOST forward biased its VDD junction by about 1 V")
    net.comment("as VDD came up with VBOOST at 0 V. The native device has only n+ junctions")
    net.comment("on the substrate, and is binned at 10/0.9, so it is two of them.")
    net.mos("PREA", "VDD", "enb", "VBOOST", "VSS", "native", 10.0, 0.9)
    net.mos("PREB", "VDD", "enb", "VBOOST", "VSS", "native", 10.0, 0.9)


def _divider(net):
    net.section(f"Divider: codes 0 to 15 from {LOWEST} V to {HIGHEST} V, stop at {STOP} V")
    low = "VSS"
    for name, fraction, node in divider():
        net.res(name, node, low, fraction * DIVIDER_OHM)
        low = node
    net.section("Trim selector: tap 15 - code onto fb")
    for bit in range(4):
        net.inverter(f"TI{bit}", f"t{bit}b", f"T{bit}")
    level = [f"tap{index}" for index in range(CODES)]
    for bit in range(4):
        nodes = []
        for pair in range(len(level) // 2):
            out = "fb" if len(level) == 2 else f"m{bit}_{pair}"
            # the tap index is the complement of the code, so bit set picks the lower tap
            net.mos(f"S{bit}_{pair}A", out, f"T{bit}", level[2 * pair], "VSS", "n", 0.42, 0.5)
            net.mos(f"S{bit}_{pair}B", out, f"t{bit}b", level[2 * pair + 1], "VSS", "n", 0.42, 0.5)
            nodes.append(out)
        level = nodes


def _bias(net):
    net.section("Comparator bias, about 3 uA from a poly resistor, and the clock's complement")
    net.inverter("CKI", "clkb", "CLK")
    net.res("RBIAS", "VDD", "nbias", 800e3)
    net.mos("BIASN", "nbias", "nbias", "VSS", "VSS", "n", 1.0, 2.0)


def _comparator(net, name, negative):
    net.section(f"Comparator {name}: go_{name.lower()} is high while {negative} is below VREF")
    tag = name.lower()
    net.comment("A continuous amplifier ahead of the clocked latch keeps clock kickback off the")
    net.comment("divider tap, which a dynamic latch had lifted by over 1 V through its")
    net.comment("megohm source.")
    net.mos(f"C{name}T", f"{tag}_tail", "nbias", "VSS", "VSS", "n", 1.0, 2.0)
    net.mos(f"C{name}I1", f"{tag}_d1", "VREF", f"{tag}_tail", "VSS", "n", 2.0, 1.0)
    net.mos(f"C{name}I2", f"{tag}_out", negative, f"{tag}_tail", "VSS", "n", 2.0, 1.0)
    net.mos(f"C{name}M1", f"{tag}_d1", f"{tag}_d1", "VDD", "VDD", "p", 1.0, 1.0)
    net.mos(f"C{name}M2", f"{tag}_out", f"{tag}_d1", "VDD", "VDD", "p", 1.0, 1.0)
    net.comment("out is high while VREF is the higher input")
    net.inverter(f"C{name}B1", f"{tag}_outb", f"{tag}_out")
    net.inverter(f"C{name}B2", f"{tag}_outp", f"{tag}_outb")
    net.comment("Transmission-gate latch, open while CLK is high. It has no stacked")
    net.comment("devices, whose floating middle nodes rose past 6 V in ngspice when both")
    net.comment("gates of an NAND stack fell together.")
    net.tgate(f"C{name}G1", f"{tag}_outp", f"{tag}_l", "CLK", "clkb")
    net.inverter(f"C{name}H1", f"{tag}_lb", f"{tag}_l")
    net.inverter(f"C{name}H2", f"go_{tag}", f"{tag}_lb")
    net.tgate(f"C{name}G2", f"go_{tag}", f"{tag}_l", "clkb", "CLK")


def _clock(net, sizes):
    net.section("Gated clock and non-overlapping phases")
    net.comment("The clock passes a transmission gate rather than a NAND stack, whose middle")
    net.comment("nodes went 0.45 V below ground on every edge through charge injection.")
    net.nand("READY", "ready_n", ("EN", "go_b", "go_a"))
    net.inverter("RDI", "ready", "ready_n")
    net.tgate("GTG", "clkb", "gate", "ready", "ready_n")
    net.mos("GTOFF", "gate", "ready_n", "VSS", "VSS", "n", 1.0, 0.5)
    net.inverter("GTI", "gate_n", "gate", wn=1.0, wp=2.0)
    net.nor("NO1", "ph1", ("gate_n", "ph2_d"))
    net.comment("With EN low both phases are low, so both flying capacitors charge from VDD")
    net.comment("and neither top node is pushed below 0 V when pumping starts.")
    net.nor("NO2", "ph2", ("gate", "ph1_d", "enb"))
    for phase in ("ph1", "ph2"):
        net.inverter(f"{phase.upper()}D1", f"{phase}_e", phase)
        net.inverter(f"{phase.upper()}D2", f"{phase}_d", f"{phase}_e")

    # tapered drivers; the last stage sets the slew of the flying capacitors
    last_n = round(max(1.0, DRIVER_N_UM_PER_PF * sizes.cf_pf), 2)
    last_p = round(2 * last_n, 2)
    first_n = round(max(0.42, last_n / 4), 2)
    first_p = round(2 * first_n, 2)
    net.comment("Four long-channel inverters delay each bottom plate by about 4 ns, so the")
    net.comment("output PMOS gate, which takes a level shifter and two inverters, is down")
    net.comment("before the plate starts to rise, even with VBOOST at its precharge level")
    net.comment("when EN rises. With two the flying node rose 0.74 V past the output at")
    net.comment("the first pulses, and longer channels let the next stage lift their")
    net.comment("outputs past VDD.")
    for phase, bottom in (("ph1", "bot1"), ("ph2", "bot2")):
        net.inverter(f"{phase.upper()}L1", f"{phase}_l", phase, wn=1.0, wp=2.0, l=1.0)
        net.inverter(f"{phase.upper()}L2", f"{phase}_m", f"{phase}_l", wn=1.0, wp=2.0, l=1.0)
        net.inverter(f"{phase.upper()}L3", f"{phase}_o", f"{phase}_m", wn=1.0, wp=2.0, l=1.0)
        net.inverter(f"{phase.upper()}L4", f"{phase}_p", f"{phase}_o", wn=1.0, wp=2.0, l=1.0)
        net.inverter(f"{phase.upper()}B1", f"{phase}_n", f"{phase}_p", wn=first_n, wp=first_p)
        net.inverter(f"{phase.upper()}B2", bottom, f"{phase}_n", wn=last_n, wp=last_p)


def _gate_driver(net, tag, phase, complement, width):
    """Gate of an output PMOS: 0 V while its flying node delivers, VBOOST otherwise."""
    net.mos(f"{tag}N1", f"{tag}_lsb", phase, "VSS", "VSS", "n", 4.0, 0.5)
    net.mos(f"{tag}N2", f"{tag}_ls", complement, "VSS", "VSS", "n", 4.0, 0.5)
    net.comment("The PMOS pair is 2 um, because with 1 um the output that had just been")
    net.comment("released floated while the other fell, and its wiring pushed it 0.39 V")
    net.comment("below ground on the extracted pump.")
    net.mos(f"{tag}P1", f"{tag}_lsb", f"{tag}_ls", "VBOOST", "VBOOST", "p", 2.0, 0.5)
    net.mos(f"{tag}P2", f"{tag}_ls", f"{tag}_lsb", "VBOOST", "VBOOST", "p", 2.0, 0.5)
    net.comment("the gate follows lsb, which the NMOS pulls down at once, so the PMOS is on")
    net.comment("before its bottom plate has risen")
    wn = round(max(1.0, width / 16), 2)
    net.mos(f"{tag}AN", f"{tag}_x", f"{tag}_lsb", "VSS", "VSS", "n", 1.0, 0.5)
    net.mos(f"{tag}AP", f"{tag}_x", f"{tag}_lsb", "VBOOST", "VBOOST", "p", 2.0, 0.5)
    net.mos(f"{tag}BN", f"{tag}_g", f"{tag}_x", "VSS", "VSS", "n", wn, 0.5)
    net.mos(f"{tag}BP", f"{tag}_g", f"{tag}_x", "VBOOST", "VBOOST", "p", 2 * wn, 0.5)
    return f"{tag}_g"


def _stage(net, index, supply, output, sizes, phases):
    top_a, top_b = f"s{index}_a", f"s{index}_b"
    core_n = round(CORE_N_UM_PER_PF * sizes.cf_pf, 2)
    core_p = round(CORE_P_UM_PER_PF * sizes.cf_pf, 2)
    net.section(f"Doubler stage {index}: {supply} to {output}")
    net.mim(f"CF{index}A", top_a, phases[0], sizes.cf_pf)
    net.mim(f"CF{index}B", top_b, phases[1], sizes.cf_pf)
    net.mos(f"N{index}A", supply, top_b, top_a, "VSS", "n", core_n, 0.5)
    net.mos(f"N{index}B", supply, top_a, top_b, "VSS", "n", core_n, 0.5)
    net.comment("The output PMOS gates swing from 0 V to VBOOST, because a flying node's low")
    net.comment("level is near VDD and, used as the gate, left them under a volt of drive")
    net.comment("with the output at 4 V. The node then rose past the output until the")
    net.comment("PMOS's p+ junction, in the output's well, was forward biased by 1 V.")
    phase_a, phase_b = PHASE_OF[phases[0]], PHASE_OF[phases[1]]
    gate_a = _gate_driver(net, f"G{index}A", phase_a, f"{phase_a}_n", core_p)
    gate_b = _gate_driver(net, f"G{index}B", phase_b, f"{phase_b}_n", core_p)
    net.mos(f"P{index}A", output, gate_a, top_a, output, "p", core_p, 0.5)
    net.mos(f"P{index}B", output, gate_b, top_b, output, "p", core_p, 0.5)


def schematic(sizes, source="licop.pump_circuit"):
    """Text of cells/pump_boost.spice."""
    sizes.check()
    net = Netlist()
    _enable(net)
    _divider(net)
    _bias(net)
    _comparator(net, "A", "fb")
    _comparator(net, "B", "ov")
    _clock(net, sizes)
    if sizes.stages == 1:
        _stage(net, 1, "VDD", "VBOOST", sizes, ("bot1", "bot2"))
    else:
        _stage(net, 1, "VDD", "vmid", sizes, ("bot1", "bot2"))
        net.mim("CMID", "vmid", "VSS", middle_pf(sizes))
        _stage(net, 2, "vmid", "VBOOST", sizes, ("bot2", "bot1"))
    net.section("Reservoir")
    net.mim("CRES", "VBOOST", "VSS", sizes.reservoir_pf)

    head = ["* " + "-" * 76,
            "* pump_boost.spice   RST/TG boost charge pump",
            "* " + "-" * 76,
            f"* Written by {source} with cf_pf={sizes.cf_pf:g}, "
            f"reservoir_pf={sizes.reservoir_pf:g}, stages={sizes.stages}.",
            f"* Capacitors are whole numbers of {UNIT_SIDE:g} um MIM unit cells of "
            f"{unit_pf():.3f} pF, as drawn:"]
    for name, picofarad, cells in net.rounded:
        head.append(f"*   X{name:<5} {cells:>4} cells, {cells * unit_pf():8.2f} pF "
                    f"(study {picofarad:g} pF)")
    head.append(f".subckt pump_boost {' '.join(PORTS)}")
    return "\n".join(head + net.lines + [".ends"]) + "\n"
