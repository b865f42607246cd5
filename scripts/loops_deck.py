"""Write benches/loops.sp: Tian-probe copies of the three feedback amplifiers, made from the cells themselves."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# cell, the OTA's instance line in it, its inverting-input net, and DC paths for nodes that only capacitors
# and open switches reach in the probed state
PROBES = [
    ("preamp", r"^xota pos neg out1 ", "neg", []),
    ("second_stage", r"^xota vref neg out2 ", "neg", []),
    ("sample_hold_cds", r"^xota outref inn out ", "inn",
     ["rdc_sum sum outref 1e10", "rdc_top top_a outref 1e10", "rdc_inn inn out 1e10"]),
]

PHASES = ("a_bot a_bot_b a_track a_track_b a_rst a_rst_b a_new a_new_b a_old a_old_b "
          "b_bot b_bot_b b_track b_track_b b_rst b_rst_b b_new b_new_b b_old b_old_b cds_rst cds_rst_b").split()


def probed_copy(text, cell, ota_pattern, net, dc_paths):
    start = re.search(rf"^\.subckt {cell}\b.*?^\.ends {cell}\b", text, re.M | re.S)
    if not start:
        raise SystemExit(f"loops_deck: no subcircuit {cell}")
    body = start.group(0)
    lines = body.splitlines()
    hits = [i for i, line in enumerate(lines) if re.match(ota_pattern, line)]
    if len(hits) != 1:
        raise SystemExit(f"loops_deck: {cell} has {len(hits)} OTA lines matching '{ota_pattern}', need 1")
    ota = lines[hits[0]].split()
    ota[ota.index(net)] = f"{net}_amp"
    lines[hits[0]] = " ".join(ota)
    lines[0] = lines[0].replace(f".subckt {cell}", f".subckt {cell}_probe", 1)
    lines[-1] = f".ends {cell}_probe"
    probe = [f"vprobe {net} {net}_amp dc 0 ac 0", f"iprobe 0 {net} dc 0 ac 0"] + dc_paths
    return "\n".join(lines[:-1] + probe + lines[-1:])


def inner_nodes(text):
    """The pseudo-resistor's internal nodes, in chain order."""
    body = re.search(r"^\.subckt pseudo_resistor a b\s*$(.*?)^\.ends pseudo_resistor\b", text, re.M | re.S)
    if not body:
        raise SystemExit("loops_deck: no subcircuit pseudo_resistor a b")
    nodes = {token for line in body.group(1).splitlines() if line.lower().startswith("x")
             for token in line.split()[1:5] if re.fullmatch(r"n\d+", token)}
    if not nodes:
        raise SystemExit("loops_deck: pseudo_resistor has no internal nodes n1, n2, ...")
    return sorted(nodes, key=lambda node: int(node[1:]))


def hold_lines(prefix, instance, ends, nodes):
    """1e20 H ties that give the pseudo-resistor nodes the operating point that a reset leaves."""
    lines = []
    for net, end, pseudo in ends:
        lines.append(f"lhold_{prefix}_{pseudo}_end {end} {instance}.{net} 1e20")
        for node in nodes:
            lines.append(f"lhold_{prefix}_{pseudo}_{node[1:]} {instance}.{pseudo}.{node} {instance}.{net} 1e20")
    return lines


def deck(cells, nodes):
    tied = {
        "preamp": [("neg", "out1", "xpr_n"), ("pos", "vref", "xpr_p")],
        "second_stage": [("neg", "out2", "xpr")],
    }
    high = "{vdd}"
    read_high = {"a_new", "b_old", "a_bot_b", "a_track_b", "a_rst_b", "a_old_b", "b_bot_b", "b_track_b",
                 "b_rst_b", "b_new_b", "cds_rst_b"}
    track_high = {"a_bot", "a_track", "a_rst_b", "a_new_b", "a_old_b", "b_bot_b", "b_track_b", "b_rst_b",
                  "b_new_b", "b_old_b", "cds_rst"}

    def phases(prefix, high_set):
        return [f"v{prefix}_{p} {prefix}_{p} 0 {high if p in high_set else 0}" for p in PHASES]

    def pins(prefix):
        return " ".join(f"{prefix}_{p}" for p in PHASES)

    def front(prefix):
        return [
            f"vsupply_{prefix} supply_{prefix} 0 {{vdd}}",
            f"rsupply_{prefix} supply_{prefix} supply_l_{prefix} 1",
            f"lsupply_{prefix} supply_l_{prefix} vdd_{prefix} 1n",
            f"vhigh_{prefix} high_{prefix} 0 {{vdd}}",
            f"iibias_{prefix} 0 ibias_{prefix} 1u",
            f"xbias_{prefix} ibias_{prefix} ib_pre_{prefix} ib_st2_{prefix} ib_cds_{prefix} vref_{prefix} "
            f"outref_{prefix} vdd_{prefix} 0 bias_distribution",
            f"vtissue_{prefix} tissue_{prefix} 0 0.45",
            f"rs_in_{prefix} tissue_{prefix} electrode_in_{prefix} 10k",
            f"cdl_in_{prefix} electrode_in_{prefix} in_{prefix} 1n",
            f"rct_in_{prefix} electrode_in_{prefix} in_{prefix} 100meg",
            f"rs_ref_{prefix} tissue_{prefix} electrode_ref_{prefix} 10k",
            f"cdl_ref_{prefix} electrode_ref_{prefix} ref_{prefix} 1n",
            f"rct_ref_{prefix} electrode_ref_{prefix} ref_{prefix} 100meg",
        ]

    def chain_lines(prefix, preamp_cell, stage_cell):
        return [
            f"xpreamp_{prefix} in_{prefix} ref_{prefix} vref_{prefix} out1_{prefix} vref_{prefix} ib_pre_{prefix} "
            f"0 high_{prefix} 0 high_{prefix} vdd_{prefix} 0 {preamp_cell}",
            f"xstage2_{prefix} out1_{prefix} out2_{prefix} vref_{prefix} ib_st2_{prefix} 0 high_{prefix} "
            f"vdd_{prefix} 0 {stage_cell}",
            *phases(prefix, track_high),
            f"xcore_{prefix} out2_{prefix} out_{prefix} outref_{prefix} vref_{prefix} ib_cds_{prefix} {pins(prefix)} "
            f"vdd_{prefix} 0 sample_hold_cds",
            f"cprobe_{prefix} out2_{prefix} 0 1p",
            f"lhold_{prefix}_top_b xcore_{prefix}.top_b vref_{prefix} 1e20",
            f"lhold_{prefix}_bot_b xcore_{prefix}.bot_b vref_{prefix} 1e20",
            *hold_lines(prefix, f"xpreamp_{prefix}", [(n, f"{e}_{prefix}", p) for n, e, p in tied["preamp"]],
                        nodes),
            *hold_lines(prefix, f"xstage2_{prefix}", [(n, f"{e}_{prefix}", p) for n, e, p in tied["second_stage"]], nodes),
        ]

    out = [
        "merframe loops: loop gain and phase margin of the preamplifier, the second stage and the CDS amplifier",
        "",
        "* Generated by scripts/loops_deck.py from cells/preamp.sp, cells/second_stage.sp and",
        "* cells/sample_hold_cds.sp; run `make benches/loops.sp` after changing them.",
        "",
        ".include ../cells/ota_telescopic.sp",
        ".include ../cells/pseudo_resistor.sp",
        ".include ../cells/bias_distribution.sp",
        ".include ../cells/sample_hold_cds.sp",
        ".include ../cells/preamp.sp",
        ".include ../cells/second_stage.sp",
        "",
        "* probed copies",
        "* Each copy opens its OTA's inverting input with a Tian probe: a 0 V source in series and a current",
        "* source into the summing node, so the loop keeps its own loads and operating point.",
        *[probed_copy(cells[cell], cell, pattern, net, dc) for cell, pattern, net, dc in PROBES],
        "",
        "* pseudo-resistor nodes",
        "* ngspice finds no operating point on nodes held only by the pseudo-resistors, so each is tied to one end",
        "* through 1e20 H, which leaves the state just after a reset and is open above 1e-4 Hz.",
        "",
        "* preamplifier loop, with the second stage and a tracking memory as its load",
        *front("p"),
        *chain_lines("p", "preamp_probe", "second_stage"),
        "",
        "* second-stage loop",
        *front("s"),
        *chain_lines("s", "preamp", "second_stage_probe"),
        "",
        "* CDS loop in a read, A new and B old, with the 2 pF column line on OUT",
        *front("c"),
        *phases("c", read_high),
        f"xcore_c vref_c out_c outref_c vref_c ib_cds_c {pins('c')} vdd_c 0 sample_hold_cds_probe",
        "cload_c out_c 0 2p",
        "",
        ".control",
        "set num_threads=1",
        "",
        "* Tian's two runs: voltage injection, then current injection",
        "alter @v.xpreamp_p.vprobe[acmag] = 1",
        "alter @v.xstage2_s.vprobe[acmag] = 1",
        "alter @v.xcore_c.vprobe[acmag] = 1",
        "ac dec 40 1 1g",
        "set voltage_run = $curplot",
        "let v1_preamp = v(xpreamp_p.neg)",
        "let i1_preamp = i(v.xpreamp_p.vprobe)",
        "let v1_stage2 = v(xstage2_s.neg)",
        "let i1_stage2 = i(v.xstage2_s.vprobe)",
        "let v1_cds = v(xcore_c.inn)",
        "let i1_cds = i(v.xcore_c.vprobe)",
        "alter @v.xpreamp_p.vprobe[acmag] = 0",
        "alter @v.xstage2_s.vprobe[acmag] = 0",
        "alter @v.xcore_c.vprobe[acmag] = 0",
        "alter @i.xpreamp_p.iprobe[acmag] = 1",
        "alter @i.xstage2_s.iprobe[acmag] = 1",
        "alter @i.xcore_c.iprobe[acmag] = 1",
        "ac dec 40 1 1g",
    ]
    for name, instance, net in (("preamp", "xpreamp_p", "neg"), ("stage2", "xstage2_s", "neg"),
                                ("cds", "xcore_c", "inn")):
        out += [
            "",
            f"* {name}",
            f"let v1 = {{$voltage_run}}.v1_{name}",
            f"let i1 = {{$voltage_run}}.i1_{name}",
            f"let v2 = v({instance}.{net})",
            f"let i2 = i(v.{instance}.vprobe)",
            "let loop_gain = -1/(1-1/(2*(i1*v2-v1*i2)+v1+i2))",
            "let loop_db = db(loop_gain)",
            "let loop_phase = 180/pi*cph(loop_gain)",
            f"meas ac ugf_{name}_hz when loop_db=0 fall=last",
            f"meas ac phase_{name} find loop_phase when loop_db=0 fall=last",
            f"let pm_{name}_deg = 180 + phase_{name}",
            f"echo \"pm_{name}_deg = $&pm_{name}_deg\"",
        ]
    out += [".endc", "", ".end", ""]
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", default=str(ROOT / "benches" / "loops.sp"))
    args = parser.parse_args(argv)
    cells = {}
    for cell, *_ in PROBES:
        path = ROOT / "cells" / f"{cell}.sp"
        if not path.is_file():
            raise SystemExit(f"loops_deck: missing {path}")
        cells[cell] = path.read_text()
    pseudo = ROOT / "cells" / "pseudo_resistor.sp"
    if not pseudo.is_file():
        raise SystemExit(f"loops_deck: missing {pseudo}")
    Path(args.output).write_text(deck(cells, inner_nodes(pseudo.read_text())))
    return 0


if __name__ == "__main__":
    sys.exit(main())
