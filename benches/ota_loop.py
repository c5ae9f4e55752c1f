import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from gilt_radix import blocks, loopgain, netlist, probe  # noqa: E402

RESIDUES = {"pos": 0.6, "mid": 0.0, "neg": -0.6}
TOP_DROP = 0.088       # top plates settle this far under vtop in amplify (transient at tt)
# The sweep starts at 1 kHz, where its loop gains are read. Under that the off top-plate switches
# leak at 125 C and the loop gain falls, which no amplify phase of 100 ns can see.
SWEEP = "dec 20 1k 10g"
POINTS = 141

# LOOPS
# Each loop is cut at the gate terminals on its nets, and the pair in differential mode.
LOOPS = {
    "dm": [("topp", 1), ("topn", -1)],
    "cm": [("cmfb", 1)],
    "gcasp": [("xota_gcasp", 1)],
    "gcasn": [("xota_gcasn", 1)],
    "grep": [("xota_grep", 1)],
}
BOOSTERS = ["gcasp", "gcasn", "grep"]

# other names an extracted stage may give the same net
ALIASES = {
    "xota_gcasp": ["xota_gcasp", "gcasp"],
    "xota_gcasn": ["xota_gcasn", "gcasn"],
    "xota_grep": ["xota_grep", "grep"],
    "vbias": ["vbias", "xota_vbias"],
}
PORTS = 22


def probed_stage(library):
    stage = netlist.flatten(library, "mdac")
    if len(stage.ports) != PORTS:
        raise ValueError(f"mdac has {len(stage.ports)} ports, not {PORTS}")
    names = {}
    extra = []
    for cuts in LOOPS.values():
        for net, _ in cuts:
            real = netlist.resolve(stage, ALIASES.get(net, [net]))
            stage, _ = netlist.split_net(stage, real, real + "_gate")
            names[net] = real
            extra += [real, real + "_gate"]
    names["vbias"] = netlist.resolve(stage, ALIASES["vbias"])
    extra.append(names["vbias"])
    loops = {name: probe.Loop(name, [probe.Cut("dut_" + names[net], "dut_" + names[net] + "_gate",
                                               sign) for net, sign in cuts])
             for name, cuts in LOOPS.items()}
    return netlist.expose(stage, extra, "mdac_loop"), names, loops


def held_comparator(root):
    library = netlist.read(os.path.join(root, "cells", "comparator.spice"))
    flat = netlist.flatten(library, "comparator")
    return netlist.expose(flat, ["gate_p", "gate_n", "out_p", "out_n"], "comparator_held")


def hold(name, source, node):
    return [f"lhold_{name} {source} {node} 1e12", f"rhold_{name} {source} {node} 1e12"]


def deck(residue, stage, names, loops, cells, root):
    extra = ["dut_" + net for net in stage.ports[PORTS:]]
    extra = [" ".join(extra[k:k + 4]) for k in range(0, len(extra), 4)]
    top_p, top_n = "dut_" + names["topp"], "dut_" + names["topn"]
    cmfb, vbias = "dut_" + names["cmfb"], "dut_" + names["vbias"]
    lines = [
        f"ota_loop: MDAC stage in amplify with {residue} V of residue, loops cut and probed",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {os.path.join(root, 'cells', 'comparator.spice')}",
        f".include {cells}",
        "",
        "* SUPPLY AND REFERENCES",
        "vsupply vdd 0 {vdd}",
    ]
    for net, volts in (("vcm", 0.6), ("vrefp", 0.72), ("vrefn", 0.08), ("vtop", 0.25)):
        lines += [f"v{net} {net}_src 0 {volts}",
                  f"r{net} {net}_src {net}_l 25",
                  f"l{net} {net}_l {net} 1n"]
    lines += [
        "* decoupling as placed in adc_core",
        "cdec_vcm vcm 0 20p",
        "cdec_vrefp vrefp 0 20p",
        "cdec_vrefn vrefn 0 20p",
        "",
        "* BIAS CURRENTS",
        "iota_dut ibias_dut 0 20u",
        "iota_load ibias_load 0 20u",
        "icmp_dut icmp_dut 0 10u",
        "icmp_load icmp_load 0 10u",
        "",
        "* CONTROLS",
        "vhigh high_src 0 {vdd}",
        "rhigh high_src high 50",
        "vlow low_src 0 0",
        "rlow low_src low 50",
        "",
        "* STAGE IN AMPLIFY",
        "xdut vdd 0 vcm vcm vcm vcm outp outn sp sn vrefp vrefn vcm vtop ibias_dut",
        "+ low low low low low high low",
        *[f"+ {group}" for group in extra],
        "+ mdac_loop",
        "xcomp_dut vdd 0 sp sn vcm icmp_dut low d_dut db_dut comparator",
        "",
        "* LOAD STAGE AND ITS COMPARATOR, BOTH SAMPLING",
        "xload vdd 0 outp outn vcm vcm load_outp load_outn load_sp load_sn vrefp vrefn vcm vtop",
        "+ ibias_load high high high low low low low mdac",
        "xcomp_load vdd 0 load_sp load_sn vcm icmp_load high d_load db_load",
        "+ load_gate_p load_gate_n load_out_p load_out_n comparator_held",
        "",
        "* AMPLIFY OPERATING POINT",
        "* The top plates, the CMFB node and the gates of the sampling comparator float in DC.",
        "* Each is tied to the voltage its stored charge gives it through 1e12 H, exact in DC,",
        "* damped by 1e12 Ohm across it. The corners of these ties fall under 2 Hz, three decades",
        "* under the sweep.",
        "* The top plates move with the outputs by C_F / (C_F + C_S), from where the residue",
        "* leaves them, and the sense capacitors keep vbias - vcm.",
    ]
    for side, output, sign, plate in (("p", "outp", 1, top_p), ("n", "outn", -1, top_n)):
        lines.append(f"bhold_top{side} hold_top{side} 0 v = v(vtop) - {TOP_DROP}"
                     f" + 20/36*(v({output}) - v(vcm) - ({sign * residue / 2}))")
        lines += hold(f"top{side}", f"hold_top{side}", plate)
    lines.append(f"bhold_cmfb hold_cmfb 0 v = v({vbias}) + (v(outp) + v(outn))/2 - v(vcm)")
    lines += hold("cmfb", "hold_cmfb", cmfb)
    lines.append("* as the auto-zero left them")
    lines += hold("gate_p", "load_out_n", "load_gate_p")
    lines += hold("gate_n", "load_out_p", "load_gate_n")
    lines += [
        "",
        "* LOOP PROBES",
    ]
    for loop in loops.values():
        lines += probe.sources(loop)
    lines += [
        "",
        ".options reltol=1e-6 vntol=1e-9 abstol=1e-14",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        f"let top_cm = (v({top_p}) + v({top_n}))/2",
        "let out_cm = (v(outp) + v(outn))/2",
        "let out_dm = v(outp) - v(outn)",
        f"let cmfb_v = v({cmfb})",
        f"let vbias_v = v({vbias})",
    ]
    for booster in BOOSTERS:
        lines.append(f"let {booster}_v = v(dut_{names['xota_' + booster]})")
    for name in ["top_cm", "out_cm", "out_dm", "cmfb_v", "vbias_v"] + \
            [b + "_v" for b in BOOSTERS]:
        lines.append(f"echo \"op {name} $&{name}\"")
    for loop in loops.values():
        lines += probe.commands(loop, SWEEP)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(folder, text):
    path = os.path.join(folder, "loop.sp")
    with open(path, "w") as handle:
        handle.write(text)
    log = os.path.join(folder, "loop.log")
    with open(os.path.join(folder, "ngspice.out"), "w") as out:
        result = subprocess.run(["ngspice", "-b", "-o", log, path], cwd=folder,
                                preexec_fn=blocks.lower_priority,
                                stdout=out, stderr=subprocess.STDOUT)
    with open(log) as handle:
        output = handle.read()
    failures = [line for line in output.splitlines()
                if line.lower().startswith("error") or "singular" in line.lower()
                or "no convergence" in line.lower()]
    if result.returncode != 0 or failures:
        raise RuntimeError(f"ngspice failed on {path}: {(failures or [result.returncode])[0]}")
    op = {}
    for line in output.splitlines():
        if line.startswith("op "):
            _, key, value = line.split()
            op[key] = float(value)
    return op


def main():
    root = os.getcwd()
    folder = os.environ["SIGNOFF_DIR"]
    stage, names, loops = probed_stage(netlist.read(os.environ["SIGNOFF_NETLIST"]))
    cells = os.path.join(folder, "loop_cells.spice")
    with open(cells, "w") as handle:
        handle.write(stage.text() + held_comparator(root).text())

    margins = {}
    for label, residue in RESIDUES.items():
        run_folder = os.path.join(folder, label)
        os.makedirs(run_folder, exist_ok=True)
        op = simulate(run_folder, deck(residue, stage, names, loops, cells, root))
        # A wrong residue means the operating point is not the amplify phase asked for.
        if abs(op["out_dm"] - residue) > 0.01:
            raise RuntimeError(f"operating point has {op['out_dm']:.4f} V of residue, "
                               f"not {residue} V")
        if label == "mid":
            print(f"top_cm_v = {op['top_cm']:.4f}")
            print(f"out_cm_v = {op['out_cm']:.4f}")
        for loop in loops.values():
            frequency, gain = probe.loop_gain(run_folder, loop, POINTS)
            margins[loop.name, label] = loopgain.phase_margin(frequency, gain)

    # FIGURES
    for loop, prefix in (("dm", ""), ("cm", "cm_")):
        for label in RESIDUES:
            print(f"{prefix}pm_deg_{label} = {margins[loop, label].pm_deg:.2f}")
        print(f"{prefix}unity_mhz = {margins[loop, 'mid'].unity_hz / 1e6:.2f}")
        print(f"{prefix}loop_gain_db = {margins[loop, 'mid'].low_gain_db:.1f}")
    for loop in BOOSTERS:
        label, pm = loopgain.worst({label: margins[loop, label].pm_deg for label in RESIDUES})
        print(f"{loop}_pm_deg = {pm:.2f}")
        print(f"{loop}_unity_mhz = {margins[loop, label].unity_hz / 1e6:.2f}")
        print(f"{loop}_loop_gain_db = {margins[loop, 'mid'].low_gain_db:.1f}")
    _, pm = loopgain.worst({label: margins["dm", label].pm_deg for label in RESIDUES})
    _, cm_pm = loopgain.worst({label: margins["cm", label].pm_deg for label in RESIDUES})
    _, booster_pm = loopgain.worst({(loop, label): margins[loop, label].pm_deg
                                    for loop in BOOSTERS for label in RESIDUES})
    print(f"pm_deg = {pm:.2f}")
    print(f"cm_pm_deg = {cm_pm:.2f}")
    print(f"booster_pm_deg = {booster_pm:.2f}")


if __name__ == "__main__":
    main()
