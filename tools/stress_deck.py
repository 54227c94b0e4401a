#!/usr/bin/env python3
"""Write benches/stress.sp, whose probe lists follow the netlists in blocks/.

We flatten biops from blocks/*.spice and probe the terminals of every sg13_lv,
sg13_hv and npn13G2 device, so no device is left out by hand.
"""
import argparse
import itertools
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TERMINALS = {"sg13_lv_nmos": ("lv", "dgs"), "sg13_lv_pmos": ("lv", "dgs"),
             "sg13_hv_nmos": ("hv", "dgs"), "sg13_hv_pmos": ("hv", "dgs"),
             "npn13G2": ("npn", "cbe")}
PASSIVES = {"cap_cmim", "rppd", "rhigh", "rsil", "coil"}
LO_VPP = 0.6
LO_NS = 0.85
STEP_PS = 0.75

# Each end code across its own tank resonance in every tank state, and the band edges. The
# bank moves code 0's resonance from about 36 GHz (state 0) to about 30 GHz (state 3) and code
# 31's from about 24 to 20 GHz; 2.5 GHz steps are half the tank's bandwidth.
STATES = (0, 1, 2, 3)
SWEEPS = {0: [24.25, 29.5, 32, 34.5, 37], 31: [19.5, 22, 24.25, 29.5]}

# Mid codes at the LO frequency where their own tank resonates in state 0, so the tank swing
# and the output-buffer bases are at their largest: code 29 near 24.25 GHz, code 16
# near 28 GHz and code 12 near 29.5 GHz (tank f0 against vtune at tt, string taps).
RESONANT = [(29, 24.25), (16, 28), (12, 29.5)]

# Tank state steps between the two ends of the bank with the LO on at code 31's resonance in
# state 0. The switch gates fall from 90 to 10 % in about 2 ns behind their 31 kohm resistors,
# and the switch nodes recharge through their bias resistors within about 1 ns after that.
BAND_STEPS = [(0, 3), (3, 0)]
BAND_STEP_NS = 5

# Full-scale code steps at code 31's own resonance, where the cascode gate to drain
# is highest. The closing lines move about 2 ns after the pins and the opening lines
# up to 2 ns later (tt), so 6 ns holds every edge. The static code 31 state is covered above.
STEPS = [(0, 31), (31, 0)]
STEP_GHZ = 23
STEP_AT_NS = 0.2
STEP_NS = 6

RAMP_NS = 5
# The supply ramps stop on "timestep too small" as vcc rises at ff_hot under both solvers at a
# largest step of 0.2 ns (order refl, vddh, vcc, refh) and of 0.1 ns (order refh, refl, vcc,
# vddh, with the cascodes at 84.6 um by 0.15 um). At 0.05 ns every order runs.
RAMP_STEP_NS = 0.05
SUPPLIES = ["vcc", "vddh", "refl", "refh"]
PARTS = ("lo", "step", "ramp")


def read_subcircuits():
    subcircuits = {}
    for path in sorted((ROOT / "blocks").glob("*.spice")):
        name = None
        for line in path.read_text().splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                name = words[1]
                ports = [word for word in words[2:] if "=" not in word]
                subcircuits[name] = (ports, [])
            elif words[0].lower() == ".ends":
                name = None
            elif name and words[0][0].lower() == "x":
                plain = [word for word in words if "=" not in word]
                subcircuits[name][1].append((words[0], plain[1:-1], plain[-1]))
    return subcircuits


def drawn_cells():
    """Cells that signoff simulates from their extracted layout."""
    config = tomllib.loads((ROOT / "signoff" / "biops.toml").read_text())
    return {cell["name"] for cell in config.get("cell", []) if "layout" in cell}


def flatten(subcircuits, cell, prefix, nets, found, drawn, inside=None):
    """Device terminals as simulated nets.

    A drawn cell is one flat extracted subcircuit whose internal nets carry the
    schematic path joined by underscores (xshift_col_p), so below it we name nets that way.
    """
    ports, devices = subcircuits[cell]
    local = dict(zip(ports, nets))

    def net(name):
        if name in local:
            return local[name]
        if inside:
            root, path = inside
            return f"{root}.{'_'.join(path + [name])}"
        return f"{prefix}.{name}"

    for instance, nodes, model in devices:
        if model in TERMINALS:
            kind, letters = TERMINALS[model]
            path = f"{prefix}.{instance}".lower()
            found.append((kind, path, dict(zip(letters, (net(node) for node in nodes)))))
        elif model in PASSIVES:
            continue
        elif model in subcircuits:
            below = f"{prefix}.{instance}"
            if inside:
                deeper = (inside[0], inside[1] + [instance])
            elif model in drawn:
                deeper = (below, [])
            else:
                deeper = None
            flatten(subcircuits, model, below, [net(node) for node in nodes], found, drawn, deeper)
        else:
            sys.exit(f"stress_deck: {instance} in {cell} uses {model}, which no file in blocks/ defines")


def vector(node):
    return "0" if node in ("0", "gnd") else f"v({node})"


def probes(devices, kinds):
    lines, names = [], []
    for kind, path, terminals in devices:
        if kind not in kinds:
            continue
        label = re.sub(r"\W", "_", path.replace("xdut.", "", 1))
        for letter, node in terminals.items():
            name = f"{kind}_{label}_{letter}"
            lines.append(f"  let {name} = {vector(node)}")
            names.append(name)
    return lines, names


def ghz_label(ghz):
    return str(ghz).replace(".", "p")


def lo_part(lets, names):
    out = ["* LO on, in every tank state each end code through its own tank resonance and the band edges,",
           "* then mid codes at theirs in state 0",
           f"alterparam drive={LO_VPP}", "alterparam step_to=-1"]
    states = [(state, code, ghz) for state in STATES for code, band in SWEEPS.items() for ghz in band]
    states += [(0, code, ghz) for code, ghz in RESONANT]
    for state, code, ghz in states:
        out += [f"alterparam band={state}", f"alterparam code={code}", f"alterparam flo_ghz={ghz}",
                "reset", f"tran {STEP_PS}p {LO_NS}n 0 {STEP_PS}p", *lets,
                f"wrdata stress_lo_s{state}_c{code}_f{ghz_label(ghz)}.txt " + " ".join(names), ""]
    out += ["alterparam band=-1", ""]
    return out, len(states) * LO_NS


def step_part(lets, names):
    out = ["* full-scale code steps with the LO on at code 31's resonance",
           f"alterparam drive={LO_VPP}", f"alterparam flo_ghz={STEP_GHZ}", f"alterparam step_at={STEP_AT_NS}n"]
    for start, final in STEPS:
        out += [f"alterparam code={start}", f"alterparam step_to={final}",
                "reset", f"tran {STEP_PS}p {STEP_NS}n 0 {STEP_PS}p", *lets,
                f"wrdata stress_step_c{start}_c{final}.txt " + " ".join(names), ""]
    out += ["alterparam step_to=-1", ""]
    out += ["* tank state steps at code 31"]
    for start, final in BAND_STEPS:
        out += ["alterparam code=31", f"alterparam band={start}", f"alterparam band_to={final}",
                f"alterparam band_at={STEP_AT_NS}n",
                "reset", f"tran {STEP_PS}p {BAND_STEP_NS}n 0 {STEP_PS}p", *lets,
                f"wrdata stress_step_s{start}_s{final}.txt " + " ".join(names), ""]
    out += ["alterparam band=-1", "alterparam band_to=-1", ""]
    return out, len(STEPS) * STEP_NS + len(BAND_STEPS) * BAND_STEP_NS


def ramp_part(lets, names):
    # State 3 holds both bank switch gates at vcc while their nodes follow vbank up.
    out = ["* supply ramps with the LO off, every order of vcc, vddh, vrefl and vrefh, tank state 3",
           "alterparam drive=0", "alterparam code=31", "alterparam step_to=-1", "alterparam band=3",
           f"alterparam ramp={RAMP_NS}n",
           "alterparam from_vcc=0", "alterparam from_vddh=0", "alterparam from_refl=0", "alterparam from_refh=0"]
    stop = len(SUPPLIES) * RAMP_NS + 4
    orders = list(itertools.permutations(SUPPLIES))
    for order in orders:
        for place, supply in enumerate(order):
            out.append(f"alterparam up_{supply}={(place * RAMP_NS) + 1}n")
        out += ["reset", f"tran 0.1n {stop}n 0 {RAMP_STEP_NS}n", *lets,
                "wrdata stress_ramp_" + "_".join(order) + ".txt " + " ".join(names), ""]
    return out, len(orders) * stop


def main(argv=None):
    options = argparse.ArgumentParser(description="Write the stress bench from the netlists in blocks/.")
    options.add_argument("--parts", default=",".join(PARTS),
                         help=f"comma-separated parts to include, of {', '.join(PARTS)} (default all)")
    options.add_argument("--out", type=Path, default=ROOT / "benches" / "stress.sp")
    options.add_argument("--include", default="", help="folder of chain.spice as the deck sees it (default beside it)")
    args = options.parse_args(argv)
    parts = [part for part in args.parts.split(",") if part]
    unknown = sorted(set(parts) - set(PARTS))
    if unknown or not parts:
        sys.exit(f"stress_deck: unknown or no parts {', '.join(unknown)}, choose from {', '.join(PARTS)}")

    subcircuits = read_subcircuits()
    top = ["vcc", "vddh", "0", "lo_p", "lo_n", "ibias", "vrefl", "vrefh", "quad0", "quad1",
           "code0", "code1", "code2", "code3", "code4", "band0", "band1", "out_p", "out_n"]
    devices = []
    flatten(subcircuits, "biops", "xdut", top, devices, drawn_cells())
    lo_lets, lo_names = probes(devices, ("lv", "npn"))
    ramp_lets, ramp_names = probes(devices, ("lv", "hv"))
    step_lets, step_names = probes(devices, ("lv", "hv", "npn"))
    nodes = sorted({node for _, _, terminals in devices for node in terminals.values() if node not in ("0", "gnd")})

    out = ["BIOPS stress: 600 mVpp LO over the tank resonances and code steps, then supply ramps in every order",
           "* Generated by tools/stress_deck.py from the netlists in blocks/. Do not edit by hand.",
           f".include {args.include}chain.spice", f".include {args.include}quad_pins.spice", "", ".control",
           "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
           "save " + " ".join(nodes), ""]
    simulated = {}
    for part in parts:
        if part == "lo":
            lines, simulated[part] = lo_part(lo_lets, lo_names)
        elif part == "step":
            lines, simulated[part] = step_part(step_lets, step_names)
        else:
            lines, simulated[part] = ramp_part(ramp_lets, ramp_names)
        out += lines
    out += [".endc", ".end"]
    args.out.write_text("\n".join(out) + "\n")
    spans = ", ".join(f"{part} {ns:g} ns" for part, ns in simulated.items())
    print(f"stress_deck: {len(devices)} devices, {len(lo_names)} LO probes, {len(ramp_names)} ramp probes; {spans}")


if __name__ == "__main__":
    main()
