"""Probe records of a known two-pole loop for the loop gain tests."""
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[2]))

from vcomeas.loopgain import insert_probe, probe_control  # noqa: E402

# The first stage has 10 kohm of input resistance, which loads the second stage's output as
# much as its own 10 kohm does. The voltage injection alone then reads the loop gain twice too
# high, so only the combination of both injections gives the true 500 at DC.
CELLS = """* two-pole test loop
.subckt amplifier in out gm=1m rin=1e12 rout=1k cout=1p
Rin in 0 {rin}
Gstage out 0 in 0 {gm}
Rout out 0 {rout}
Cout out 0 {cout}
.ends amplifier

.subckt twopole
Xfirst loop middle amplifier gm=1m rin=10k rout=100k cout=1.59155n
Xsecond middle loop amplifier gm=-1m rout=10k cout=31.831p
.ends twopole
"""

DECK = """* two-pole test loop, probed
.include {cells}
Xdut twopole
{control}
.end
"""


def main():
    probed, probe = insert_probe(CELLS, "twopole", "Xfirst", "in", "test")
    (HERE / "twopole.spice").write_text(probed)
    control, vectors = probe_control("xdut", probe, "twopole.dat")
    (HERE / "twopole.sp").write_text(DECK.format(cells="twopole.spice", control=control))
    print("make_cases: running ngspice on twopole.sp", flush=True)
    subprocess.run(["ngspice", "-b", "twopole.sp"], cwd=HERE, check=True, capture_output=True)
    good = (HERE / "twopole.dat").read_text()
    (HERE / "vectors.txt").write_text("\n".join(vectors) + "\n")

    # write the broken copies
    lines = good.split("\n")
    header, rows = lines[0], lines[1:]
    broken = {
        "garbled.dat": "\n".join([header] + rows[:5] + [rows[5].replace("e", "x", 1)] + rows[6:]),
        "nan.dat": "\n".join([header] + rows[:5] + [" ".join(["nan"] + rows[5].split()[1:])] + rows[6:]),
        "short_row.dat": "\n".join([header] + rows[:5] + [" ".join(rows[5].split()[:-1])] + rows[6:]),
        "unpaired.dat": "\n".join([" ".join(header.split()[:-1])] + rows),
        "empty.dat": header + "\n",
        "renamed.dat": "\n".join([header.replace(vectors[0], "ac1.v(xdut.other)")] + rows),
    }
    for name, text in broken.items():
        print(f"make_cases: writing {name}", flush=True)
        (HERE / name).write_text(text)


if __name__ == "__main__":
    main()
