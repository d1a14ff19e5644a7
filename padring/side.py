import math
from dataclasses import dataclass
from pathlib import Path

from talshift import off_state, spice
from talshift.cells import CELLS
from talshift.kit import kit_file
from talshift.printed import number as printed_number
from talshift.spice import check_solved

from .ring import ANALOG, POSITIONS
from .ring_side import NAME, labels, order, ports

IO_NETLIST = "libs.ref/sg13g2_io/spice/sg13g2_io.spi"
BEYOND_PAD_PF = 10.0
HELD = "held_out"
OUTPUTS = ("held_out", "shift_out", "slow_out")
# the share of IOVDD within which held_out must end a power-up at its level
SETTLED = 0.1

RAMP_US = 10.0
SETTLE_US = 10.0
POINTS_PER_RAMP = 500
ORDERS = ("iovdd_first", "vdd_first")

# core pins in the power-up runs, on VDD or at 0 V: lsup_en_x1 sees A and EN as a core that comes up driving
# them, iovdd_first in the case where held_out must rise once POC falls, vdd_first in one where it stays low;
# the isolation cells are isolating, every other input is low, and the outputs are open
SEQUENCE_CORE = {
    "iovdd_first": {"lsup_en_x1_A": "vdd", "lsup_en_x1_EN": "vdd"},
    "vdd_first": {"lsup_en_x1_A": "vdd", "lsup_en_x1_EN": "0"},
}
ON_VDD = {"iso_lo_x1_ISO", "iso_hi_x1_ISO"}


class SideError(Exception):
    pass


@dataclass(frozen=True)
class Pad:
    """One analog pad of the side: its port, its board node, the node that the side meets and its padres node."""
    port: str
    board: str
    side: str
    padres: str


def pads(positions=POSITIONS):
    """Each analog pad in ring order. An output or the iovdd_core pad meets the side on its pad node, an input
    or the poc pad on its padres node."""
    found = labels(positions)
    by_net = {net: pin for (_, pin), net in found.items()}
    result = []
    for position in positions:
        if position.ring != (ANALOG,):
            continue
        port = position.port
        if port == "iovdd_core":
            result.append(Pad(port, "IOVDD", "IOVDD", f"{port}_res"))
        elif port == "poc":
            # ngspice folds case, so the board's node of POC needs a name of its own
            result.append(Pad(port, "poc_board", "POC", "POC"))
        elif port in by_net:
            result.append(Pad(port, port, port, f"{port}_res"))
        elif f"{port}_res" in by_net:
            result.append(Pad(port, port, f"{port}_res", f"{port}_res"))
        else:
            raise SideError(f"the analog pad of {port} meets no pin of the side")
    return result


def side_line(netlist_ports):
    """The side's instance line, after checking the netlist's port order against the array's."""
    wanted = ports(labels())
    # SPICE folds case, and talshift.netlist gives ports in upper case
    if [port.upper() for port in netlist_ports] != [port.upper() for port in wanted]:
        raise SideError(f"the netlist gives {NAME} the ports {' '.join(netlist_ports)}, the array "
                        f"{' '.join(wanted)}")
    nodes = ["IOVDD" if port == "IOVDD" else "vdd" if port == "VDD" else "0" if port == "VSS" else port
             for port in wanted]
    return f"xside {' '.join(nodes)} {NAME}"


def netlist_ports(netlist):
    from talshift.netlist import NetlistError, subckt_ports

    try:
        return subckt_ports(netlist, NAME)
    except NetlistError as error:
        raise SideError(str(error)) from None


def latch_nodes(vddio, high):
    """A start of every lsup latch of the side: LATCH at IOVDD and Y_N at 0 V (Y high), or the reverse, with
    held_out at its level."""
    nodes = {}
    for index, (name, _) in enumerate(order()):
        record = CELLS[name]
        if record.family == "shifter" and record.pad_pin == "Y":
            nodes[f"xside.x{index}_latch"] = vddio if high else 0.0
            nodes[f"xside.x{index}_y_n"] = 0.0 if high else vddio
    nodes[HELD] = vddio if high else 0.0
    return nodes


def io_lines(error=SideError):
    path = kit_file(IO_NETLIST, error)
    if not path.is_file():
        raise error(f"{path} does not exist")
    # the kit netlist does not declare sub! global, so each subcircuit would keep a floating one
    return [f'.include "{path}"', ".global sub!", "vsub sub! 0 0"]


STARTS = ("high", "low")


def off_deck(header, netlist, vddio, start):
    """The side with VDD at 0 V, POC driven high at its pad, the iovdd_core pad bonded to IOVDD, the kit's
    sg13g2_IOPadAnalog on every analog pad node, the board holding the input pads low and every core pin
    floating, solved from one start of the side's lsup latches."""
    if start not in STARTS:
        raise SideError(f"the starts are {', '.join(STARTS)}, not {start!r}")
    side_ports = ports(labels())
    side_line(netlist_ports(netlist))
    lines = [f"* {NAME} with VDD off, the lsup latches starting {start}", header,
             f'.include "{Path(netlist).resolve()}"', *io_lines(), side_line(side_ports), "vvdd vdd 0 0",
             f"viovdd_core IOVDD 0 {vddio:.6g}", f"vring_iovdd ring_iovdd 0 {vddio:.6g}",
             f"vpoc poc_board 0 {vddio:.6g}"]
    side_pads = pads()
    for pad in side_pads:
        lines.append(f"xpad_{pad.port} 0 vdd 0 ring_iovdd {pad.board} {pad.padres} {ANALOG}")
        if pad.port in OUTPUTS:
            lines.append(f"cboard_{pad.port} {pad.board} 0 {BEYOND_PAD_PF:g}p")
    met = {pad.board for pad in side_pads} | {pad.side for pad in side_pads} | {"IOVDD", "VDD", "VSS", "POC"}
    floating = [port for port in side_ports if port not in met]
    # a floating input pad node left Newton without a solution, and ngspice's fallback, a transient op of
    # 10 us, ends where no leakage has settled, so the board holds the inputs low as an idle driver does
    lines += [f"vboard_{pad.port} {pad.board} 0 0" for pad in side_pads
              if pad.port not in ("iovdd_core", "poc", *OUTPUTS)]
    lines.append("* a floating node has no source, only 1 TOhm to ground to define its dc level")
    lines += [f"rfloat_{node} {node} 0 1T" for node in floating]
    lines += [f"rfloat_{pad.port}_res {pad.padres} 0 1T" for pad in side_pads
              if pad.port in OUTPUTS or pad.port == "iovdd_core"]
    # with VDD off an lsup latch keeps either state, the side low that no pull-down holds settling where its
    # leakages meet, so the side is solved from both; POC must clear held_out from each
    nodes = latch_nodes(vddio, start == "high")
    lines.append(".nodeset " + " ".join(f"v({node})={volts:.6g}" for node, volts in nodes.items()))
    expected = [f"{start}_{name}" for name in ("held_out", "iovdd_core", "vdd", "poc")]
    lines += [".control", "set num_threads=1", "op", f"let {start}_held_out = v({HELD})",
              f"let {start}_iovdd_core = i(viovdd_core)", f"let {start}_vdd = i(vvdd)", f"let {start}_poc = i(vpoc)",
              f"print {' '.join(expected)}", ".endc", ".end", ""]
    return "\n".join(lines), expected


def number(values, name):
    return printed_number(values, name, SideError)


def check_supply(vddio, error=SideError):
    if isinstance(vddio, bool) or not isinstance(vddio, (int, float)) or not math.isfinite(vddio) or vddio <= 0:
        raise error(f"IOVDD of {vddio!r} is no supply")


def off_figures(values, vddio):
    """The highest held_out of the two starts as a share of IOVDD, and the largest current from the iovdd_core
    source, in uA."""
    check_supply(vddio)
    held = max(number(values, f"{start}_held_out") for start in STARTS) / vddio
    current = max(abs(number(values, f"{start}_iovdd_core")) for start in STARTS) * 1e6
    return {"held_out_frac": held, "iovdd_current_ua": current}


# the off-state transients at the ramp times and in the window of the cells' own (talshift.off_state): IOVDD
# ramping up with VDD at 0 V, and VDD falling with the lsup latches held high or low
OFF_CASES = ("iovdd_ramp", "vdd_fall_high", "vdd_fall_low")
# core pins that carry the lsup inputs; with the latches held high they sit on VDD and fall with it
LSUP_INPUTS = ("lsup_en_x1_A", "lsup_en_x1_EN", "lsup_x4_A", "lsup_x1_A")


def capacitor_pads(side_pads, pad_pf):
    """Each analog pad node as the pad bench's capacitor, 10 pF beyond each output pad and the board holding the
    input pads at 0 V; the ideal source of POC stands on the side's POC, since the pad node is only a capacitor."""
    lines = []
    for pad in side_pads:
        if pad.port == "poc":
            lines.append("rpoc poc_board POC 1m")
        elif pad.port != "iovdd_core":
            lines.append(f"cpad_{pad.port} {pad.side} 0 {pad_pf:.6g}p")
        if pad.port in OUTPUTS:
            lines.append(f"cboard_{pad.port} {pad.board} 0 {BEYOND_PAD_PF:g}p")
        elif pad.port not in ("iovdd_core", "poc"):
            lines.append(f"vboard_{pad.port} {pad.side} 0 0")
    return lines


def off_transient_deck(case, ramp_us, header, netlist, vdd, vddio, pad_pf):
    """One off-state case on the side with each analog pad node taken as the pad bench's capacitor: POC rises at
    its pad with IOVDD or as VDD falls, as the board drives it while the core supply is not good, the board holds
    the input pads at 0 V, the isolation cells isolate and their data inputs are low, and the core outputs are
    open."""
    if case not in OFF_CASES:
        raise SideError(f"the off-state cases are {', '.join(OFF_CASES)}, not {case!r}")
    side_ports = ports(labels())
    side_line(netlist_ports(netlist))
    start, stop = off_state.window(ramp_us)
    rise = pwl(((0.0, 0.0), (off_state.START_US, 0.0), (off_state.START_US + ramp_us, 1.0)), vddio)
    fall = pwl(((0.0, 1.0), (off_state.START_US, 1.0), (off_state.START_US + ramp_us, 0.0)), vdd)
    ramping = case == "iovdd_ramp"
    lines = [f"* {NAME} with VDD at 0 V, {case.replace('_', ' ')} in {ramp_us:g} us", header,
             f'.include "{Path(netlist).resolve()}"', side_line(side_ports),
             f"vvdd vdd 0 {0 if ramping else fall}",
             f"viovdd_core IOVDD 0 {rise if ramping else f'{vddio:.6g}'}",
             f"vpoc poc_board 0 {rise}"]
    side_pads = pads()
    lines += capacitor_pads(side_pads, pad_pf)
    met = {pad.side for pad in side_pads} | {"IOVDD", "VDD", "VSS", "POC"}
    for port in side_ports:
        if port in met:
            continue
        if port.endswith("_Y"):
            lines.append(f"rfloat_{port} {port} 0 1T")
        elif port in ON_VDD or (case == "vdd_fall_high" and port in LSUP_INPUTS):
            lines.append(f"rcore_{port} {port} vdd 1m")
        else:
            lines.append(f"vcore_{port} {port} 0 0")

    step = ramp_us / off_state.POINTS_PER_RAMP
    lines += [".control", "set num_threads=1", f"tran {step:g}u {stop:g}u 0 {step:g}u",
              f"meas tran held_max max v({HELD}) from={start:g}u to={stop:g}u",
              f"meas tran iovdd_max max i(viovdd_core) from={start:g}u to={stop:g}u",
              f"meas tran iovdd_min min i(viovdd_core) from={start:g}u to={stop:g}u",
              ".endc", ".end", ""]
    return "\n".join(lines), ["held_max", "iovdd_max", "iovdd_min"]


def off_transient_figures(values):
    """The highest held_out, in V, and the largest size of the iovdd_core current, in A, of one case."""
    return number(values, "held_max"), max(abs(number(values, f"iovdd_{kind}")) for kind in ("max", "min"))


def run_off_points(header, netlist, vddio, folder=None):
    """The operating points from both starts of the lsup latches, with the kit's pad netlist."""
    values, seconds = {}, 0.0
    for start in STARTS:
        text, expected = off_deck(header, netlist, vddio, start)
        where = f"off-state deck of {NAME}, the lsup latches starting {start}"
        result = spice.run(text, expected, where, SideError, folder, f"ring_side_off_{start}.sp", shown=4)
        check_solved(result.output, where, SideError)
        values.update(result.values)
        seconds += result.seconds
    return values, seconds


def run_off_transients(header, netlist, vdd, vddio, pad_pf, folder=None):
    """Each off-state case at each ramp time: {f"{case}_{ramp}us_held_out": V, f"..._iovdd_core": A}."""
    values, seconds = {}, 0.0
    for ramp_us in off_state.RAMPS_US:
        for case in OFF_CASES:
            text, expected = off_transient_deck(case, ramp_us, header, netlist, vdd, vddio, pad_pf)
            label = f"{case}_{ramp_us:g}us"
            where = f"off-state deck of {NAME}, {case.replace('_', ' ')} in {ramp_us:g} us"
            result = spice.run(text, expected, where, SideError, folder, f"ring_side_off_{label}.sp", shown=4)
            seconds += result.seconds
            values[f"{label}_held_out"], values[f"{label}_iovdd_core"] = off_transient_figures(result.values)
    return values, seconds


def run_off(header, netlist, vdd, vddio, pad_pf, folder=None):
    """The operating points and the off-state transients; the figures take the worst of them all."""
    values, seconds = run_off_points(header, netlist, vddio, folder)
    found = off_figures(values, vddio)
    transients, more = run_off_transients(header, netlist, vdd, vddio, pad_pf, folder)
    values.update(transients)
    for label in (f"{case}_{ramp_us:g}us" for ramp_us in off_state.RAMPS_US for case in OFF_CASES):
        found["held_out_frac"] = max(found["held_out_frac"], number(values, f"{label}_held_out") / vddio)
        found["iovdd_current_ua"] = max(found["iovdd_current_ua"], number(values, f"{label}_iovdd_core") * 1e6)
    return found, values, seconds + more


@dataclass
class Plan:
    """The times of one power-up order, in us."""
    starts: dict
    poc_falls: float
    end: float


def plan(order_name):
    if order_name not in ORDERS:
        raise SideError(f"the orders are {', '.join(ORDERS)}, not {order_name!r}")
    if order_name == "vdd_first":
        starts = {"vdd": SETTLE_US, "iovdd": 2 * SETTLE_US + RAMP_US}
        return Plan(starts, None, 3 * SETTLE_US + 2 * RAMP_US)
    starts = {"iovdd": SETTLE_US, "vdd": 2 * SETTLE_US + RAMP_US}
    falls = 3 * SETTLE_US + 2 * RAMP_US
    return Plan(starts, falls, falls + RAMP_US + SETTLE_US)


def pwl(points, level):
    return "pwl(" + " ".join(f"{time:g}u {share * level:.6g}" for time, share in points) + ")"


def ramp(start, level):
    return pwl(((0.0, 0.0), (start, 0.0), (start + RAMP_US, 1.0)), level)


def sequence_deck(order_name, header, netlist, vdd, vddio, pad_pf, full_pads=False):
    """Both supplies ramped in the order given, on the side with each analog pad node taken as the pad bench's
    capacitor (or, with full_pads, the kit's sg13g2_IOPadAnalog with its dantenna transit time at 0)."""
    timeline = plan(order_name)
    side_ports = ports(labels())
    side_line(netlist_ports(netlist))
    core = SEQUENCE_CORE[order_name]
    lines = [f"* {NAME} power-up, {order_name.replace('_', ' ')}", header,
             f'.include "{Path(netlist).resolve()}"', *(io_lines() if full_pads else []), side_line(side_ports),
             f"vvdd vdd 0 {ramp(timeline.starts['vdd'], vdd)}",
             f"viovdd_core IOVDD 0 {ramp(timeline.starts['iovdd'], vddio)}"]
    if timeline.poc_falls is None:
        lines.append("vpoc poc_board 0 0")
    else:
        up, falls = timeline.starts["iovdd"], timeline.poc_falls
        poc = ((0.0, 0.0), (up, 0.0), (up + RAMP_US, 1.0), (falls, 1.0), (falls + RAMP_US, 0.0))
        lines.append(f"vpoc poc_board 0 {pwl(poc, vddio)}")
    if full_pads:
        lines.append(f"vring_iovdd ring_iovdd 0 {ramp(timeline.starts['iovdd'], vddio)}")
    side_pads = pads()
    if not full_pads:
        lines += capacitor_pads(side_pads, pad_pf)
    else:
        for pad in side_pads:
            lines.append(f"xpad_{pad.port} 0 vdd 0 ring_iovdd {pad.board} {pad.padres} {ANALOG}")
            if pad.port in OUTPUTS:
                lines += [f"cboard_{pad.port} {pad.board} 0 {BEYOND_PAD_PF:g}p",
                          f"rfloat_{pad.port}_res {pad.padres} 0 1T"]
            elif pad.port not in ("iovdd_core", "poc"):
                lines.append(f"vboard_{pad.port} {pad.board} 0 0")
    pads_met = {pad.side for pad in side_pads} | {"IOVDD", "VDD", "VSS", "POC"}
    for port in side_ports:
        if port in pads_met:
            continue
        if port in core:
            lines.append(f"vcore_{port} {port} 0 0" if core[port] == "0" else f"rcore_{port} {port} vdd 1m")
        elif port in ON_VDD:
            lines.append(f"rcore_{port} {port} vdd 1m")
        elif port.endswith("_Y"):
            lines.append(f"rfloat_{port} {port} 0 1T")
        else:
            lines.append(f"vcore_{port} {port} 0 0")

    step = RAMP_US / POINTS_PER_RAMP
    held_until = timeline.end if order_name == "vdd_first" else timeline.poc_falls
    lines += [".control", "set num_threads=1"]
    if full_pads:
        # the kit's dantenna has a transit time of 0.7 us over a breakdown current that steps at three thermal
        # voltages of reverse bias, and ngspice takes femtosecond steps there; tt at 0 keeps the run in minutes
        lines.append("altermod darea tt=0")
    lines += [f"tran {step:g}u {timeline.end:g}u 0 {step:g}u",
              f"meas tran held_max max v({HELD}) from=0 to={held_until:g}u",
              f"meas tran held_end find v({HELD}) at={timeline.end:g}u",
              f"meas tran iovdd_max max i(viovdd_core) from=0 to={timeline.end:g}u",
              f"meas tran iovdd_min min i(viovdd_core) from=0 to={timeline.end:g}u",
              f"meas tran vdd_max max i(vvdd) from=0 to={timeline.end:g}u",
              f"meas tran vdd_min min i(vvdd) from=0 to={timeline.end:g}u",
              ".endc", ".end", ""]
    return "\n".join(lines), ["held_max", "held_end", "iovdd_max", "iovdd_min", "vdd_max", "vdd_min"]


def sequence_figures(values, order_name, vddio):
    """The largest held_out while it must be low as a share of IOVDD, and the largest size of each supply's
    current in uA; held_out must end within SETTLED of its level."""
    check_supply(vddio)
    core = SEQUENCE_CORE[order_name]
    high = core["lsup_en_x1_A"] == "vdd" and core["lsup_en_x1_EN"] == "vdd"
    final = number(values, "held_end")
    target = vddio if high else 0.0
    if abs(final - target) > SETTLED * vddio:
        raise SideError(f"held_out ends at {final:.3f} V, not within {SETTLED:.0%} of {target:g} V")
    return {"held_out_glitch_frac": number(values, "held_max") / vddio,
            "iovdd_peak_ua": max(abs(number(values, f"iovdd_{kind}")) for kind in ("max", "min")) * 1e6,
            "vdd_peak_ua": max(abs(number(values, f"vdd_{kind}")) for kind in ("max", "min")) * 1e6}


def run_sequence(order_name, header, netlist, vdd, vddio, pad_pf, folder=None, full_pads=False):
    text, expected = sequence_deck(order_name, header, netlist, vdd, vddio, pad_pf, full_pads)
    name = f"ring_side_{order_name}{'_full_pads' if full_pads else ''}.sp"
    where = f"{order_name} deck of {NAME}"
    result = spice.run(text, expected, where, SideError, folder, name, shown=4)
    check_solved(result.output, where, SideError)
    return sequence_figures(result.values, order_name, vddio), result.values, result.seconds


def full_pads_report(netlist, pad_pf, folder, limits="signoff/talshift.limits.toml"):
    """Both power-up orders at each library corner with the kit's sg13g2_IOPadAnalog on every pad node, beside
    the capacitor that the sign-off benches take; one line for each run."""
    from talshift.characterise import read_corners

    lines = []
    for corner in read_corners(limits):
        process = f"mos_{corner.process}"
        header = "\n".join(spice.model_lines(process, temp=corner.temp, vdd=corner.vdd, vddio=corner.vddio,
                                             others=("res_typ", "cap_typ", f"dio_{corner.process}")))
        for order_name in ORDERS:
            for full in (False, True):
                found, _, seconds = run_sequence(order_name, header, netlist, corner.vdd, corner.vddio, pad_pf,
                                                 Path(folder) / corner.name, full)
                pads_taken = "kit pad netlist" if full else f"{pad_pf:.4g} pF"
                lines.append(f"{corner.name:22s} {order_name:12s} {pads_taken:16s} "
                             f"{found['held_out_glitch_frac']:<22.4g}{found['iovdd_peak_ua']:<16.4g}"
                             f"{found['vdd_peak_ua']:<14.4g}{seconds / 60:.3g}")
    return lines


def main(argv=None):
    import argparse
    import sys

    parser = argparse.ArgumentParser(prog="python3 -m padring.side")
    parser.add_argument("--netlist", default="build/extracted/ring_side.spice")
    parser.add_argument("--pad-pf", type=float, required=True, help="the pad bench's capacitor of the pad node")
    parser.add_argument("--folder", default="build/sweep/ring_side")
    parser.add_argument("--report", default="doc/reports/ring_side_full_pads.txt")
    args = parser.parse_args(argv)
    try:
        lines = full_pads_report(args.netlist, args.pad_pf, args.folder)
    except SideError as error:
        print(f"ring side: {error}", file=sys.stderr)
        return 1
    heading = (f"{'corner':22s} {'order':12s} {'pad nodes':16s} {'held_out_glitch_frac':<22s}{'iovdd_peak_ua':<16s}"
               f"{'vdd_peak_ua':<14s}core-minutes")
    text = "\n".join(["generated by python3 -m padring.side (make sweep): the ring side's power-up orders with the "
                      "pad node as a capacitor and as the kit's pad netlist", heading, *lines, ""])
    Path(args.report).write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
