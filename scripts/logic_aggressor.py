#!/usr/bin/env python3
"""Measure the gate-level sequencer's supply charge per CLK edge and write the logic aggressor include."""

import argparse
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gates_spice import cell_pins, net_names  # noqa: E402


class MeasurementError(RuntimeError):
    pass


PERIOD_NS = 312.5
VDD = 1.2
SCALE = 4
WINDOW_PERIODS = 8
STROBE_INDEX = 3

# The sequencer leaves reset on rising edge 2 and captures at every 128th edge from edge 70 on (cycle 127).
# Each window starts three edges before a capture, one in the acquire phase and one after it.
FIRST_STROBE_EDGE = 70
WINDOWS = {"acquire": FIRST_STROBE_EDGE + 20 * 128, "frames": FIRST_STROBE_EDGE + 53 * 128}

# Model header as signoff writes it for tt
CORNER = "tt, 1.2 V, 27 C"
HEADER = """.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerMOShv.lib mos_tt
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.lib {models}/cornerHBT.lib hbt_typ
.lib {models}/cornerDIO.lib dio_tt
.include {models}/sg13g2_bondpad.lib
.option seed=1 method=gear reltol=1e-4
.temp 27"""


def escaped(name):
    return f"\\{name} "


def flip_flops(module, pins):
    return [index for index, (_, cell) in enumerate(sorted(module["cells"].items()))
            if cell["type"].startswith("sg13g2_df") and cell["type"] in pins]


def verilog_netlist(module, names, shared, name):
    ports = {}
    for port, entry in module["ports"].items():
        ports[port] = entry["direction"]
    lines = [f"module {name} ({', '.join(ports)});"]
    for port, direction in ports.items():
        lines.append(f"  {direction} {port};")
    port_labels = set(ports)
    for label in sorted(set(names.values()) - port_labels):
        lines.append(f"  wire {escaped(label)};")
    for bit, labels in shared.items():
        for label in labels:
            lines.append(f"  assign {label} = {names[bit]};")
    for index, (_, cell) in enumerate(sorted(module["cells"].items())):
        connections = ", ".join(f".{pin}({escaped(names[bits[0]])})"
                                for pin, bits in sorted(cell["connections"].items()))
        lines.append(f"  {cell['type']} c{index} ({connections});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def testbench(module, registers, name):
    inputs = [port for port, entry in module["ports"].items() if entry["direction"] == "input"]
    outputs = [port for port, entry in module["ports"].items() if entry["direction"] == "output"]
    half = PERIOD_NS / 2
    lines = ["`timescale 1ns/1ps", "module tb_window;"]
    lines += [f"  reg {port} = 1'b0;" for port in inputs]
    lines += [f"  wire {port};" for port in outputs]
    lines.append(f"  {name} dut ({', '.join(f'.{port}({port})' for port in inputs + outputs)});")
    lines.append("  integer edge_count = 0;")
    lines.append(f"  always #{half} clk = ~clk;")
    lines.append("  always @(posedge clk) edge_count = edge_count + 1;")
    lines.append("  initial #100 rst_n = 1'b1;")

    # STROBE high across the rising edge it is meant for
    lines.append("  always @(negedge clk)")
    lines.append(f"    strobe <= (edge_count + 1 >= {FIRST_STROBE_EDGE}) && "
                 f"((edge_count + 1 - {FIRST_STROBE_EDGE}) % 128 == 0);")

    # State a quarter period before the window's first rising edge, and the outputs at its end
    lines.append("  initial begin")
    for window, strobe_edge in sorted(WINDOWS.items(), key=lambda item: item[1]):
        first = strobe_edge - STROBE_INDEX
        start = (first - 1) * PERIOD_NS + half - PERIOD_NS / 4
        end = start + WINDOW_PERIODS * PERIOD_NS
        lines.append(f"    #({start} - $realtime);")
        for index in registers:
            lines.append(f'    $display("state {window} {index} %b", dut.c{index}.Q);')
        for port in outputs:
            lines.append(f'    $display("start {window} {port} %b", {port});')
        lines.append(f"    #({end} - $realtime);")
        for port in outputs:
            lines.append(f'    $display("end {window} {port} %b", {port});')
    lines.append("    $finish;")
    lines.append("  end")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def logic_states(options, module, names, shared, registers, folder):
    netlist = folder / "sequencer_cells.v"
    bench = folder / "tb_window.v"
    netlist.write_text(verilog_netlist(module, names, shared, "sequencer_cells"))
    bench.write_text(testbench(module, registers, "sequencer_cells"))
    verilog = Path(options.stdcell) / "verilog"
    build = folder / "tb_window.vvp"
    # The cell models' specify blocks draw "sorry" warnings from Icarus, which leaves them out
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(build), str(bench), str(netlist),
                               str(verilog / "sg13g2_stdcell.v"), str(verilog / "sg13g2_udp.v")],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        sys.exit(f"logic_aggressor: iverilog failed\n{compiled.stderr}")
    result = subprocess.run(["vvp", "-n", str(build)], check=True, capture_output=True, text=True)
    states = {window: {"state": {}, "start": {}, "end": {}} for window in WINDOWS}
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] in ("state", "start", "end"):
            if words[3] not in ("0", "1"):
                sys.exit(f"logic_aggressor: {words[2]} is {words[3]} in the {words[1]} window")
            states[words[1]][words[0]][words[2]] = int(words[3])
    return states


def deck(options, window, state, outputs, copies):
    period = PERIOD_NS
    first_rise = period / 4
    stop = first_rise + WINDOW_PERIODS * period - period / 4
    strobe_on = first_rise + (STROBE_INDEX - 0.5) * period
    strobe_off = strobe_on + period
    models = Path(options.pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    lines = [f"merframe sequencer gate netlist at transistor level, aggressor window '{window}'",
             HEADER.format(models=models),
             f".param vdd={VDD} period={period}n",
             f".include {Path(options.stdcell) / 'spice' / 'sg13g2_stdcell.spice'}",
             f".include {Path(options.gates).resolve()}",
             "",
             "* logic supply as in the benches. Without the inductor ngspice stops at the first CLK edge",
             "* (timestep too small at vdd), also with 100 pF on vdd.",
             "vsupply supply 0 {vdd}",
             "rsupply supply supply_l 1",
             "lsupply supply_l vdd 1n",
             "vload vdd_load 0 {vdd}",
             "vground vss 0 0",
             "",
             "* inputs",
             f"vclk clk_source 0 pulse(0 {{vdd}} {first_rise - 0.5}n 1n 1n {{period/2 - 1n}} {{period}})",
             "rclk clk_source clk 100",
             f"vstrobe strobe_source 0 pwl(0 0 {strobe_on - 0.5}n 0 {strobe_on + 0.5}n {{vdd}} "
             f"{strobe_off - 0.5}n {{vdd}} {strobe_off + 0.5}n 0)",
             "rstrobe strobe_source strobe 100",
             "vtest_en test_en_source 0 0",
             "rtest_en test_en_source test_en 100",
             "vrst rst_source 0 {vdd}",
             "rrst rst_source rst_n 100",
             "",
             f"xsequencer clk strobe test_en rst_n {' '.join(outputs)} vdd vss sequencer_gates",
             "",
             "* every phase drives a buffer and an inverter as in the channel, on a supply of their own"]
    for port in outputs:
        lines.append(f"xbuf_{port} {port}_d {port} vdd_load vss sg13g2_buf_1")
        lines.append(f"xinv_{port} {port}_b {port} vdd_load vss sg13g2_inv_1")

    # Slave latches (net5 carries Q) hold the Icarus state while CLK is low at the start
    lines.append("")
    lines.append("* flip-flop states from the gate-level Icarus run")
    for index, value in sorted(state.items(), key=lambda item: int(item[0])):
        volts = VDD if value else 0
        for instance in [f"x{index}"] + [f"x{index}_{copy}" for copy in range(1, copies.get(int(index), 0) + 1)]:
            lines.append(f".ic v(xsequencer.{instance}.net5)={volts}")

    lines += ["", ".control",
              f"save i(vsupply) {' '.join(f'v({port})' for port in outputs)}",
              f"tran 2n {stop}n"]
    for edge in range(WINDOW_PERIODS):
        rise = first_rise + edge * period - 1
        fall = rise + period / 2
        lines.append(f"meas tran charge_rise_{edge} integ i(vsupply) from={rise}n to={fall}n")
        if edge < WINDOW_PERIODS - 1:
            lines.append(f"meas tran charge_fall_{edge} integ i(vsupply) from={fall}n to={fall + period / 2}n")
    for port in outputs:
        lines.append(f"meas tran start_{port} find v({port}) at={first_rise - 10}n")
        lines.append(f"meas tran end_{port} find v({port}) at={stop - 10}n")
    lines.append("let points = length(time)")
    lines.append("echo \"points = $&points\"")
    lines += [f"echo \"charge_rise_{edge} = $&charge_rise_{edge}\"" for edge in range(WINDOW_PERIODS)]
    lines += [f"echo \"charge_fall_{edge} = $&charge_fall_{edge}\"" for edge in range(WINDOW_PERIODS - 1)]
    lines += [f"echo \"start_{port} = $&start_{port}\"" for port in outputs]
    lines += [f"echo \"end_{port} = $&end_{port}\"" for port in outputs]
    lines += ["rusage time", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def spiceinit(pdk):
    osdi = sorted((Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    if not osdi:
        raise MeasurementError(f"no compiled models in {pdk}/ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    return "\n".join(lines + [f"osdi {path}" for path in osdi]) + "\n"


FIGURE = re.compile(r"^\s*([A-Za-z_]\w*) = (\S+)\s*$")
CPU = re.compile(r"^Total (?:analysis time|CPU time).*=\s*(\S+)")


def read_log(text, names):
    """The last value printed under each name, and the CPU time, from an ngspice log."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasurementError(f"{match.group(1)} is not a number: {match.group(2)!r}") from None
        match = CPU.match(line.strip())
        if match:
            figures.setdefault("cpu_s", float(match.group(1)))
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasurementError(f"not in the log: {' '.join(missing)}")
    return figures


def log_names(outputs):
    names = ["points"]
    names += [f"charge_rise_{edge}" for edge in range(WINDOW_PERIODS)]
    names += [f"charge_fall_{edge}" for edge in range(WINDOW_PERIODS - 1)]
    names += [f"{phase}_{port}" for phase in ("start", "end") for port in outputs]
    return names


def simulate(options, folder, window, text, outputs):
    run = folder / window
    run.mkdir(exist_ok=True)
    (run / ".spiceinit").write_text(spiceinit(options.pdk))
    (run / "window.sp").write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(run.resolve()))
    with open(run / "window.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "window.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT,
                                env=environment)
    if status.returncode != 0:
        raise MeasurementError(f"ngspice failed in {run}, see window.log")
    try:
        return read_log((run / "window.log").read_text(errors="replace"), log_names(outputs))
    except MeasurementError as error:
        raise MeasurementError(f"{run}/window.log: {error}") from None


def summarize(figures):
    """Charge per edge and supply power of one window; the supply source's current is negative while it
    delivers charge."""
    rises = [-figures[f"charge_rise_{edge}"] for edge in range(WINDOW_PERIODS)]
    falls = [-figures[f"charge_fall_{edge}"] for edge in range(WINDOW_PERIODS - 1)]
    if min(rises + falls) <= 0:
        raise MeasurementError("a half period took no charge from the supply (sign or integration window)")
    total = sum(rises[:-1]) + sum(falls)
    current = total / ((WINDOW_PERIODS - 1) * PERIOD_NS * 1e-9)
    return {"rises": rises, "falls": falls, "rise_max": max(rises), "fall_max": max(falls),
            "rise_mean": sum(rises) / len(rises), "fall_mean": sum(falls) / len(falls),
            "capture": rises[STROBE_INDEX], "power_w": current * VDD, "points": int(figures["points"]),
            "cpu_s": figures.get("cpu_s", float("nan"))}


def worst(summary):
    """Largest charge on each edge over all windows."""
    if not summary:
        raise MeasurementError("no windows")
    return (max(window["rise_max"] for window in summary.values()),
            max(window["fall_max"] for window in summary.values()))


def include(summary, run):
    rise, fall = worst(summary)
    windows = ", ".join(sorted(summary))
    return f"""* Generated by scripts/logic_aggressor.py from the make aggressor run in {run} (windows {windows}; {CORNER})
* Logic beside the channel on the shared VDD. At every CLK edge it draws {SCALE} times the gate-level
* sequencer's largest supply charge per edge, {rise * 1e15:.2f} fC after a rising and {fall * 1e15:.2f} fC after
* a falling edge (so {SCALE * rise * 1e15:.1f} fC and {SCALE * fall * 1e15:.1f} fC). It is the bench's model of logic outside
* the IP, so it is behavioural.
.subckt logic_aggressor clk vdd vss edge=1n
.param charge_rise={rise:.4e} charge_fall={fall:.4e} scale={SCALE} swing={VDD} csmooth=1p

* CLK copied through a low-pass of time constant edge, so the supply current has no steps
bclk clk_copy vss v = v(clk, vss)
rsmooth clk_copy smooth {{edge / csmooth}}
csmooth smooth smooth_sense {{csmooth}}
vsense smooth_sense vss 0

* The low-pass capacitor's own current gives the edge's shape. ddt() of the CLK copy, tried first, threw
* VDD to 0 V and 1.9 V at single edges of a whole-channel deck.
brise vdd vss i = {{scale * charge_rise / (swing * csmooth)}} * max(i(vsense), 0)
bfall vdd vss i = {{scale * charge_fall / (swing * csmooth)}} * max(-i(vsense), 0)
.ends logic_aggressor
"""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--json", required=True, help="Yosys write_json output of the gate netlist")
    parser.add_argument("--gates", required=True, help="the gate netlist as a SPICE subcircuit")
    parser.add_argument("--stdcell", required=True, help="the PDK's sg13g2_stdcell folder")
    parser.add_argument("--pdk", default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    parser.add_argument("--folder", required=True, help="run folder")
    parser.add_argument("--output", required=True, help="the include to write")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    options = parser.parse_args()

    module = json.loads(Path(options.json).read_text())["modules"]["sequencer"]
    pins = cell_pins(Path(options.stdcell) / "spice" / "sg13g2_stdcell.spice")
    names, shared = net_names(module)
    registers = flip_flops(module, pins)
    folder = Path(options.folder)
    folder.mkdir(parents=True, exist_ok=True)

    # Flip-flop copies made by gates_spice.py for ports on a shared net hold the same state
    copies = {}
    for index, (_, cell) in enumerate(sorted(module["cells"].items())):
        for pin, bits in cell["connections"].items():
            if cell.get("port_directions", {}).get(pin) == "output" and bits[0] in shared:
                copies[index] = len(shared[bits[0]])

    states = logic_states(options, module, names, shared, registers, folder)
    outputs = [port for port, entry in module["ports"].items() if entry["direction"] == "output"]
    decks = {window: deck(options, window, states[window]["state"], outputs, copies) for window in WINDOWS}
    try:
        with ThreadPoolExecutor(max_workers=options.jobs) as pool:
            results = dict(zip(decks, pool.map(
                lambda window: simulate(options, folder, window, decks[window], outputs), decks)))

        # Transistor level must agree with Icarus at both ends of each window
        summary = {}
        for window, figures in results.items():
            for phase in ("start", "end"):
                for port in outputs:
                    seen = figures[f"{phase}_{port}"] > VDD / 2
                    if seen != bool(states[window][phase][port]):
                        raise MeasurementError(f"{port} at the {phase} of the '{window}' window is {int(seen)} "
                                               f"at transistor level and {states[window][phase][port]} in Icarus")
            summary[window] = summarize(figures)
    except MeasurementError as error:
        sys.exit(f"logic_aggressor: {error}")

    for window, figures in sorted(summary.items()):
        print(f"{window}: rising edges {' '.join(f'{q * 1e15:.2f}' for q in figures['rises'])} fC")
        print(f"{window}: falling edges {' '.join(f'{q * 1e15:.2f}' for q in figures['falls'])} fC")
        for key, value in figures.items():
            if not isinstance(value, list):
                print(f"{window}.{key} = {value:.6g}")
    (folder / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")
    Path(options.output).write_text(include(summary, options.folder))
    print(f"{options.output} written")


if __name__ == "__main__":
    main()
