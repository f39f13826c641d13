#!/usr/bin/env python3
"""Runner of the pair benches (offset, decision, memory): a command bench of the sign-off.

    python3 benches/pair_run.py benches/offset.sp [--real]

1. Unless --real: runs benches/inc/phgen_char.sp (the ideal logic into adc_phgen at this
   corner and sample) and reads each phase line's edge times and transition times, the
   parameters ph_* of benches/inc/phases_ideal.sp.
2. Runs the bench's deck with the sign-off header and netlist, those parameters, and its
   .include lines made absolute; with --real the deck gets adc_phgen itself
   (benches/inc/phgen_real.sp) in place of the ideal lines. Where the netlist already holds
   a cell, its schematic file is left out; where it holds the extracted pair (adc_pair with
   no adc_slice), the estimated wire loads (benches/inc/pair_wires.sp) are left out too,
   and the deck's probes of the pair's inner nets, named as in the schematic
   (xp.xsa.xlat.sn), are renamed as the flat extracted netlist names them (xp.xsa_xlat_sn).
Prints the figures the deck prints ('name = number'), and exits non-zero when a simulation
fails, prints no figure, or a file it needs is missing. Works in $SIGNOFF_DIR.
"""
import os
import re
import subprocess
import sys

ROOT = os.getcwd()
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


def fail(text):
    print(f"pair_run: {text}", file=sys.stderr)
    sys.exit(1)


def env(name):
    value = os.environ.get(name)
    if not value:
        fail(f"${name} is not set: run it through the sign-off command")
    return value


def expand(text, held, extracted, real):
    """The deck's .include lines made absolute, recursively, so ngspice can run elsewhere;
    a cell file whose subcircuit the netlist holds is left out."""
    out = []
    for line in text.splitlines():
        m = re.match(r"(?i)^\.include\s+(\S+)\s*$", line)
        if m and not m.group(1).startswith("/"):
            name = m.group(1)
            stem = os.path.splitext(os.path.basename(name))[0].lower()
            if name.startswith("cells/") and stem in held:
                out.append(f"* {name} left out: the netlist holds {stem}")
                continue
            if name == "benches/inc/pair_wires.sp" and extracted:
                out.append(f"* {name} left out: the netlist holds the extracted pair")
                continue
            if name == "benches/inc/phases_ideal.sp" and real:
                name = "benches/inc/phgen_real.sp"
            path = os.path.join(ROOT, name)
            if not os.path.isfile(path):
                fail(f"{name} is missing")
            with open(path) as f:
                out.append(f"* from {name}")
                out.append(expand(f.read(), held, extracted, real))
        else:
            out.append(line)
    return "\n".join(out)


def flat_probes(text):
    """Schematic probe names inside the pair (xp.xsa.xlat.sn) as the extraction names them."""
    return re.sub(r"\bxp\.(xs[ab](?:\.\w+)+)", lambda m: "xp." + m.group(1).replace(".", "_"), text)


def run(folder, name, title, body, header, netlist, params=""):
    deck = os.path.join(folder, name + ".sp")
    with open(deck, "w") as f:
        f.write(f"{title}\n.include {header}\n.include {netlist}\n{params}{body}\n")
    log = os.path.join(folder, name + ".log")
    with open(log, "w") as f:
        proc = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=f,
                              stderr=subprocess.STDOUT, timeout=3600)
    with open(log) as f:
        text = f.read()
    if proc.returncode != 0 or re.search(r"(?im)^\s*error\b|simulation interrupted", text):
        tail = "\n".join(text.splitlines()[-15:])
        fail(f"ngspice failed on {name}.sp (exit {proc.returncode}); its log ends:\n{tail}")
    figures = {}
    for line in text.splitlines():
        m = FIGURE.match(line)
        if m:
            figures[m.group(1)] = m.group(2)
    if not figures:
        fail(f"{name}.sp printed no figure")
    return figures


def main():
    args = sys.argv[1:]
    real = "--real" in args
    decks = [a for a in args if not a.startswith("--")]
    if len(decks) != 1 or not os.path.isfile(decks[0]):
        fail("usage: pair_run.py DECK [--real]")
    folder, header, netlist = env("SIGNOFF_DIR"), env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("set ngbehavior=hsa\nset num_threads=1\n")
    with open(netlist) as f:
        held = {m.lower() for m in re.findall(r"(?im)^\.subckt\s+(\S+)", f.read())}
    extracted = "adc_pair" in held and "adc_slice" not in held

    params = ""
    if not real:
        with open(os.path.join(ROOT, "benches/inc/phgen_char.sp")) as f:
            title, _, body = f.read().partition("\n")
        timing = run(folder, "phgen_char", title, expand(body, held, extracted, real), header, netlist)
        need = [k for k in ("cm_td cm_tr cm_tf cm_pw oo_td oo_tr oo_tf oo_pw oo_tdp oo_tp tp_td tp_tr "
                            "tp_tf tp_pw am_td am_tr am_tf am_pw la_td la_tr la_tf la_pw").split()]
        missing = [k for k in need if "ph_" + k not in timing]
        if missing:
            fail(f"phgen_char.sp printed no ph_{missing[0]}")
        params = "".join(f".param ph_{k}={timing['ph_' + k]}\n" for k in need)
        for k in ("amp_ns", "cm_after_oos_ps", "store_ns"):
            if k in timing:
                print(f"phgen_{k} = {timing[k]}")

    with open(decks[0]) as f:
        title, _, body = f.read().partition("\n")
    name = os.path.splitext(os.path.basename(decks[0]))[0]
    body = expand(body, held, extracted, real)
    if extracted:
        body = flat_probes(body)
    figures = run(folder, name, title, body, header, netlist, params)
    for key, value in figures.items():
        print(f"{key} = {value}")


if __name__ == "__main__":
    main()
