# ----------------------------------------------------------------------------
# make_psc.py   writes the row-driver crosstalk benches
# ----------------------------------------------------------------------------
"""Writes benches/psc_shared.sp and benches/psc_split.sp.

Both decks hold the same sequence, pixels and measures; only the column and
its VSS routes differ. Run from the repository root:

    python tools/make_psc.py
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from licop import busres                       # noqa: E402
from licop.blocks import rowdriver             # noqa: E402

ROWS = rowdriver.ROWS
LINES = rowdriver.LINES
COPIES = 2000 - ROWS
MID_ROWS = (0, ROWS - 1)

# sequence, us
EDGE = 15.5         # S1 and PC inputs fall
AFTER = 1.0         # held differential read this long after the edge
TRANSFER = 9.6      # transfer starts once the loaded S2 lines are below 50 mV

# ngspice reads a node of a resistor line that shares its name with a .param
# (vdd, vboost) as that parameter, so the rails get names of their own
NODES = {"VDD": "vdd_rail", "VBOOST": "vboost_rail"}


def rule(text):
    return ["* " + "=" * 76, f"* {text}", "* " + "=" * 76]


def supplies(variant):
    route = busres.route_resistance()
    lines = ["* " + "-" * 76,
             f"* psc_{variant}.sp   crosstalk of the S1 and PC fall, {variant} VSS rails",
             "* " + "-" * 76,
             "* Written by python tools/make_psc.py.",
             ".include psc_common.inc",
             "",
             *rule("Pad routes"),
             f"* Eq. (5) on the kit's met1 (python -m licop.busres): {route:.2f} ohm per route.",
             "* VBOOST comes from a pump next to each row group, so it has no route.",
             f".param rroute={route:.3f}"]
    rails = ["VDD", "VPC", "VRSTL"] + (["VSS"] if variant == "shared" else list(rowdriver.GROUPS))
    pads = {"VDD": "vddpad", "VPC": "vpcpad", "VRSTL": "vrstlpad"}
    for rail in rails:
        lines.append(f"R{rail:<8} {NODES.get(rail, rail.lower()):<8} {pads.get(rail, '0'):<9} "
                     "{rroute}")
    return lines


def column(variant):
    name = rowdriver.VARIANTS[variant]
    nets = []
    for port in rowdriver.ports(variant):
        if "IN_" in port:
            nets.append(port.split("IN_")[0].lower() + "in")
        elif port.split("_")[0] in LINES:
            line, row = port.split("_")
            nets.append(f"{line.lower()}_{row}")
        elif port == "VSUB":
            nets.append("0")
        else:
            nets.append(NODES.get(port, port.lower()))
    lines = ["", *rule("Column and the rest of a 2000-row column at the pad end")]
    text = f"XCOL {' '.join(nets)} {name}"
    lines += wrap(text)
    copy_rails = ["vdd_rail", "vboost_rail", "vpc", "vrstl"]
    copy_rails += ["vss"] * 3 if variant == "shared" else ["vssa", "vssb", "vssc"]
    inputs = [f"{line.lower()}in" for line in LINES]
    outputs = [f"{line.lower()}_copy" for line in LINES]
    lines += wrap(f"XCOPY {' '.join(inputs + outputs + copy_rails)} 0 rowdrv_copy")
    for output in outputs:
        lines.append(f"C{output:<10} {output:<10} 0 {{{COPIES}*cline}}")
    return lines


def wrap(text, width=78):
    words, lines, current = text.split(), [], ""
    for word in words:
        if current and len(current) + 1 + len(word) > width:
            lines.append(current)
            current = "+ " + word
        else:
            current = f"{current} {word}" if current else word
    lines.append(current)
    return lines


def scaled_row(copies=COPIES):
    """rowdrv_row with every device multiplied by the rows that it stands for.

    ngspice drops an m given on the instance of a subcircuit whose devices
    are themselves kit subcircuits, so m goes on every device instead.
    """
    text = (ROOT / "cells" / "rowdrv_row.spice").read_text()
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            joined.append(line.strip())
    body = []
    for line in joined:
        words = line.split()
        if words[0].lower() == ".subckt":
            if words[1] != "rowdrv_row":
                raise ValueError(f"cells/rowdrv_row.spice defines {words[1]}")
            body += wrap(" ".join([".subckt", "rowdrv_copy", *words[2:]]))
        elif words[0].upper().startswith("X"):
            body += wrap(f"{line} m={copies}")
        elif words[0].lower() == ".ends":
            body.append(".ends rowdrv_copy")
        else:
            raise ValueError(f"cells/rowdrv_row.spice: unexpected line {line!r}")
    return body


def deck(variant):
    return "\n".join([f"psc_{variant}: row-driver crosstalk into the held differential",
                      *supplies(variant), *column(variant), ".end"]) + "\n"


# ============================================================================
# Common part
# ============================================================================

def common(copies=COPIES, load="{cline}", edge=EDGE, transfer=TRANSFER):
    stop = round(edge + AFTER + 0.05, 3)
    lines = ["* " + "-" * 76,
             "* psc_common.inc   pixels, loads, sequence and measures of psc",
             "* " + "-" * 76,
             "* Written by python tools/make_psc.py.",
             "",
             *rule(f"One row's drivers standing for {copies} rows"),
             *scaled_row(copies),
             "",
             *rule("Supplies and bias"),
             "VDDPAD  vddpad   0 {vdd}",
             "VPIX    vddpix   0 {vdd}",
             "VBOOST  vboost_rail 0 {vboost}",
             "VRSTL   vrstlpad 0 2.1",
             "* VPC from a copy of the pixel's sink, buffered onto the rail",
             "IPC     vddpix   vpcref 0.5u",
             "XPCREF  vpcref   vpcref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1",
             "+ ad=0.23325 as=0.1218 pd=1.865 ps=1.42",
             "EVPC    vpcpad   0 vpcref 0 1",
             ".param cline=4p iph=1u iphmid=40n",
             "",
             *rule("Pixels and line loads"),
             "* Pixel a has its S2 on the line. Its twin b has S2 on an ideal source that",
             "* samples the same reset level and sits at 0 V from then on, so the",
             "* difference of the two leaves only the crosstalk on S2. A twin held at 0 V",
             "* throughout keeps no reset level on N2, and then the SEL lines, which",
             "* bounce with group C's rail, reach N2 through SF2 in pixel a alone. Rows 0",
             "* and 15 carry a mid-scale pair (c, d) as well. Each kind of pixel has a",
             "* column of its own with the benches' sink."]
    for row in range(ROWS):
        lines.append(f"* row {row}")
        nets = {line: f"{line.lower()}_{row}" for line in LINES}
        for line in LINES:
            lines.append(f"C{nets[line]:<8} {nets[line]:<8} 0 {load}")
        pairs = [("a", "b", "iph")] + ([("c", "d", "iphmid")] if row in MID_ROWS else [])
        for driven, twin, current in pairs:
            for name, s2 in ((driven, nets["S2"]), (twin, "s2twin")):
                pixel = f"xp{name}{row}"
                lines.append(f"X{pixel[1:]:<6} {nets['RST']} {nets['TG']} {nets['PC']} "
                             f"{nets['S1']} {s2} {nets['SEL']} col{name} vddpix 0 pd{name}{row} pixel8t")
                lines.append(f"B{pixel[1:]:<6} pd{name}{row} 0 I = {{{current}}} * v(light) "
                             f"* tanh(max(v(pd{name}{row}), 0) / 0.1)")
    lines += ["ICOL    vddpix   cref 0.5u",
              "XCOLREF cref     cref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 nf=1",
              "+ ad=2.32 as=2.32 pd=16.58 ps=16.58"]
    for name in "abcd":
        lines += [f"XSINK{name}  col{name}     cref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 nf=1",
                  "+ ad=2.32 as=2.32 pd=16.58 ps=16.58"]
    lines += [
              "",
              *rule("Sequence"),
              "* Times in us: PD reset 0.05 to 0.9, exposure 1 to 2.5, FD reset to 3,",
              f"* reset sample from 3.1 with S2 falling at 4.6, transfer {transfer} to "
              f"{transfer + 0.8:g}, then",
              f"* S1 and PC fall together at {edge}. The 3.3 V logic inputs switch in 2 ns.",
              "* Under the shared rail the loaded S2 lines take about 4 us to fall below",
              "* 50 mV, and the TG lines' fall at the end of transfer lifts them again, so",
              "* both waits are long enough for either variant.",
              "VLIGHT  light 0 PWL(0 0 1u 0 1.01u 1 2.5u 1 2.51u 0)",
              "VRSTIN  rstin 0 PWL(0 0 50n 0 52n {vdd} 3u {vdd} 3.002u 0)",
              f"VTGIN   tgin  0 PWL(0 0 50n 0 52n {{vdd}} 0.9u {{vdd}} 0.902u 0 {transfer}u 0 "
              f"{transfer + 0.002:g}u {{vdd}}",
              f"+ {transfer + 0.8:g}u {{vdd}} {transfer + 0.802:g}u 0)",
              f"VPCIN   pcin  0 PWL(0 0 3.1u 0 3.102u {{vdd}} {edge}u {{vdd}} {edge + 0.002:g}u 0)",
              f"VS1IN   s1in  0 PWL(0 0 3.1u 0 3.102u {{vdd}} {edge}u {{vdd}} {edge + 0.002:g}u 0)",
              "VS2IN   s2in  0 PWL(0 0 3.1u 0 3.102u {vdd} 4.6u {vdd} 4.602u 0)",
              "VS2TWIN s2twin 0 PWL(0 0 3.1u 0 3.11u {vdd} 4.6u {vdd} 4.65u 0)",
              "VSELIN  selin 0 0",
              "",
              *rule("Measures"),
              "* KLU, and a 50 ns step cap. On the extracted split column at tt, 27 C the",
              "* cap moved no figure by more than 0.01 mV against 10 ns, and the run took",
              "* 59 s against 89 s.",
              ".option klu",
              ".control",
              f"tran 1n {stop}u 0 50n",
              ]
    # per row: change of the driven pixel's differential minus its twin's
    for row in range(ROWS):
        for name in ("a", "b"):
            for node in ("n1", "n2"):
                lines.append(f"meas tran {name}{node}0_{row} find v(xp{name}{row}.{node}) at={edge - 0.01:g}u")
                lines.append(f"meas tran {name}{node}1_{row} find v(xp{name}{row}.{node}) at={edge + AFTER:g}u")
        lines.append(f"meas tran s2base_{row} find v(s2_{row}) at={edge - 0.01:g}u")
        lines.append(f"meas tran s2peak_{row} max v(s2_{row}) from={edge - 0.01:g}u to={edge + AFTER:g}u")
        lines.append(f"meas tran s2transfer_{row} find v(s2_{row}) at={transfer}u")
        lines.append(f"meas tran s2edge_{row} max v(s2_{row}) from={edge - 0.2:g}u to={edge - 0.01:g}u")
        for name in ("a", "b"):
            lines.append(f"meas tran {name}n2t_{row} find v(xp{name}{row}.n2) at={transfer}u")
    for row in MID_ROWS:
        for name in ("c", "d"):
            for node in ("n1", "n2"):
                lines.append(f"meas tran {name}{node}0_{row} find v(xp{name}{row}.{node}) at={edge - 0.01:g}u")
                lines.append(f"meas tran {name}{node}1_{row} find v(xp{name}{row}.{node}) at={edge + AFTER:g}u")
    lines += ["meas tran ivrstl_peak max i(VRSTL) from=2.9u to=4.6u",
              f"meas tran ivboost avg i(VBOOST) from={edge - 1:g}u to={edge - 0.01:g}u",
              f"meas tran s1_row0_after find v(s1_0) at={edge + AFTER:g}u",
              "",
              "let atten_mv = 0",
              "let atten_pct = 0",
              "let spike_mv = 0",
              "let loss_mid_mv = 0",
              "let worst_row = -1",
              "let s2_at_transfer_mv = 0",
              "let n1_least = 10",
              "let n1_most = -10",
              "let n2_least = 10",
              "let loss_transfer_mv = 0",
              "let s2_before_edge_mv = 0"]
    for row in range(ROWS):
        lines += [f"let change_{row} = (an21_{row} - an11_{row}) - (an20_{row} - an10_{row})",
                  f"let twin_{row} = (bn21_{row} - bn11_{row}) - (bn20_{row} - bn10_{row})",
                  f"let loss_{row} = 1000 * abs(change_{row} - twin_{row})",
                  f"if loss_{row} > atten_mv",
                  f"  let atten_mv = loss_{row}",
                  f"  let atten_pct = 100 * loss_{row} / (1000 * (bn21_{row} - bn11_{row}))",
                  f"  let worst_row = {row}",
                  "end",
                  f"if 1000 * (s2peak_{row} - s2base_{row}) > spike_mv",
                  f"  let spike_mv = 1000 * (s2peak_{row} - s2base_{row})",
                  "end",
                  f"if 1000 * s2transfer_{row} > s2_at_transfer_mv",
                  f"  let s2_at_transfer_mv = 1000 * s2transfer_{row}",
                  "end",
                  f"if an10_{row} < n1_least",
                  f"  let n1_least = an10_{row}",
                  "end",
                  f"if an10_{row} > n1_most",
                  f"  let n1_most = an10_{row}",
                  "end",
                  f"if bn20_{row} < n2_least",
                  f"  let n2_least = bn20_{row}",
                  "end",
                  f"let early_{row} = 1000 * abs((an20_{row} - bn20_{row}) - (an2t_{row} - bn2t_{row}))",
                  f"if early_{row} > loss_transfer_mv",
                  f"  let loss_transfer_mv = early_{row}",
                  "end",
                  f"if 1000 * s2edge_{row} > s2_before_edge_mv",
                  f"  let s2_before_edge_mv = 1000 * s2edge_{row}",
                  "end"]
    for row in MID_ROWS:
        lines += [f"let midloss_{row} = 1000 * abs(((cn21_{row} - cn11_{row}) - (cn20_{row} - cn10_{row}))"
                  f" - ((dn21_{row} - dn11_{row}) - (dn20_{row} - dn10_{row})))",
                  f"if midloss_{row} > loss_mid_mv",
                  f"  let loss_mid_mv = midloss_{row}",
                  "end"]
    lines += ["let ivrstl_ma = 1000 * abs(ivrstl_peak)",
              "print worst_row n1_least n1_most n2_least s2_at_transfer_mv s2_before_edge_mv",
              "let ivboost_ua = -1e6 * ivboost",
              "print ivrstl_ma ivboost_ua loss_transfer_mv",
              "",
              "let valid = 1",
              "if s2_at_transfer_mv > 50",
              "  echo \"sequence check: an S2 line is above 50 mV when transfer starts\"",
              "  let valid = 0",
              "end",
              "if (n1_least + 0.1 < 0) | (n1_most > 0.6)",
              "  echo \"sequence check: N1 is not at the clamped saturation level\"",
              "  let valid = 0",
              "end",
              "if n2_least < 0.9",
              "  echo \"sequence check: the twin's N2 holds no reset level above 0.9 V\"",
              "  let valid = 0",
              "end",
              "if valid > 0",
              "  print atten_mv atten_pct spike_mv loss_mid_mv",
              "end",
              ".endc"]
    return "\n".join(lines) + "\n"


def main():
    benches = ROOT / "benches"
    (benches / "psc_common.inc").write_text(common())
    for variant in rowdriver.VARIANTS:
        (benches / f"psc_{variant}.sp").write_text(deck(variant))
    return 0


if __name__ == "__main__":
    sys.exit(main())
