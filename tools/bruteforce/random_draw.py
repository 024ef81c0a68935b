#!/usr/bin/env python3
"""Random draw of cells with lone devices."""
import argparse
import random
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
INPUTS = ["A", "B", "C", "D", "E"]
PLACE_RLIMIT = 400_000_000
MIN_COLUMNS, MAX_COLUMNS = 3, 8
MARKER = "random_draw.run"


def expression(rng, names, op=None):
    """A series-parallel network over distinct names, as cell-file text."""
    if len(names) == 1:
        return names[0]
    op = op or rng.choice("&|")
    groups = rng.randint(2, len(names))
    cuts = sorted(rng.sample(range(1, len(names)), groups - 1))
    parts = [names[a:b] for a, b in zip([0] + cuts, cuts + [len(names)])]
    other = "|" if op == "&" else "&"
    text = []
    for part in parts:
        sub = expression(rng, part, other)
        text.append(f"({sub})" if len(part) > 1 else sub)
    return f" {op} ".join(text)


def leaves(text):
    return re.findall(r"[A-Za-z_][A-Za-z0-9_]*", text)


def draw_cell(rng, index):
    """One cell of 3 to 8 columns with at least one lone device, and its column counts."""
    while True:
        stages, columns, lone = [], 0, 0
        for k in range(rng.randint(1, 3)):
            gates = INPUTS + [s["out"] for s in stages]
            pdn = rng.sample(gates, rng.randint(1, 3))
            style = rng.random()
            if style < 0.15:
                pun, pun_names = "dual", pdn
            elif style < 0.25:
                pun, pun_names = "mirror", pdn
            else:
                pun_names = rng.sample(gates, rng.randint(1, 3))
                pun = None
            stage = {"out": f"Y{k}", "pdn": expression(rng, pdn),
                     "pun": pun or expression(rng, pun_names)}
            if pun != "mirror" and stages and rng.random() < 0.15:
                stage["pun_source"] = rng.choice(stages)["out"]
            if rng.random() < 0.2:
                stage["l"] = rng.choice([0.26, 0.5])
            stages.append(stage)
            columns += len(set(pdn) | set(pun_names))
            lone += len(set(pdn) ^ set(pun_names))
        keeper = None
        if len(stages) >= 2 and rng.random() < 0.3:
            keeper = {"node": stages[0]["out"], "from": stages[-1]["out"]}
            columns += 1
        if MIN_COLUMNS <= columns <= MAX_COLUMNS and lone >= 1:
            break

    # write the cell file, with the inputs that some gate reads as its ports
    used = {n for s in stages for key in ("pdn", "pun") for n in leaves(s[key])}
    ports = [n for n in INPUTS if n in used] + [s["out"] for s in stages]
    name = f"DRAW{index}"
    lines = [f"# {name}: drawn by tools/bruteforce/random_draw.py", f'cell = "{name}"',
             "ports = [" + ", ".join(f'"{p}"' for p in ports) + "]", ""]
    for s in stages:
        lines.append("[[stage]]")
        for key in ("out", "pdn", "pun", "pun_source"):
            if key in s:
                lines.append(f'{key} = "{s[key]}"')
        lines += ["wn = 0.74", "wp = 1.12"]
        if "l" in s:
            lines.append(f"l = {s['l']}")
        lines.append("")
    if keeper:
        lines += ["[keeper]", f'node = "{keeper["node"]}"', f'from = "{keeper["from"]}"',
                  "wn = 0.15", "wp = 0.15", "l = 0.50", ""]
    lines += ["[place]", f"rlimit = {PLACE_RLIMIT}", ""]
    return name, "\n".join(lines), columns, lone


def figures(text):
    out = {}
    for line in text.splitlines():
        key, sep, value = line.partition(" = ")
        if sep and key != "order":
            out[key.strip()] = value.strip()
    return out


def verdict(z3, least):
    """equal or differs: z3's (breaks, sites) against the enumerator's least."""
    mine = (int(z3[0]), int(z3[1]))
    best = (int(least[0]), int(least[1]))
    return "equal" if mine == best else "differs"


def first_line(text):
    lines = [l for l in text.strip().splitlines() if l.strip()]
    return lines[0] if lines else "(no message)"


def run_draw(k, rng, args, folder):
    name, text, columns, lone = draw_cell(rng, k)
    head = f"draw {k} = columns {columns} lone {lone}: "
    cell = folder / f"{name}.cell"
    cell.write_text(text)

    # place with z3
    r = subprocess.run([str(args.kocgen), "--template", str(args.template), "--out", str(folder),
                        "--place-only", str(cell)], capture_output=True, text=True)
    if r.returncode != 0:
        message = first_line(r.stderr)
        if message.startswith(f"kocgen: {cell}:"):
            return "refused", head + "refused by kocgen: " + message
        return "error", head + "kocgen failed: " + message
    out = folder / "kocgen" / name
    place, devices = out / "place.txt", out / "devices.cdl"
    z3 = figures(place.read_text())
    if "breaks" not in z3 or "sites" not in z3:
        return "illegal", head + f"illegal: {place} states no breaks or sites"
    z3_text = f"z3 {z3['breaks']}/{z3['sites']}"
    if z3.get("result") != "minimal":
        z3_text += f" ({z3.get('result', 'no result')})"

    # find the least over every configuration
    tool = [str(args.bruteforce), "--template", str(args.template), "--cdl", str(devices)]
    e = subprocess.run(tool, capture_output=True, text=True)
    if e.returncode != 0:
        return "error", head + f"{z3_text}, enumerator failed: " + first_line(e.stderr)
    least = figures(e.stdout)
    if "min_breaks" not in least or "min_sites" not in least:
        return "error", head + f"{z3_text}, enumerator printed no least"
    bf_text = f"enumerator {least['min_breaks']}/{least['min_sites']}"
    if (least.get("columns"), least.get("lone_columns")) != (str(columns), str(lone)):
        bf_text += (f" (devices.cdl has {least.get('columns')} columns, "
                    f"{least.get('lone_columns')} lone)")

    # evaluate the report with the enumerator's own code
    v = subprocess.run(tool + ["--evaluate", str(place)], capture_output=True, text=True)
    if v.returncode != 0:
        problems = [l for l in v.stdout.splitlines() if l.startswith(("illegal", "mismatch"))]
        why = problems[0] if problems else first_line(v.stderr)
        return "illegal", head + f"{z3_text}, {bf_text}, illegal: {why}"
    kind = verdict((z3["breaks"], z3["sites"]), (least["min_breaks"], least["min_sites"]))
    return kind, head + f"{z3_text}, {bf_text}, {kind}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--draws", type=int, default=200)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--out", type=Path, help="run folder (default build/random_draw/seedS_nN)")
    parser.add_argument("--kocgen", type=Path, default=ROOT / "build" / "cmake" / "kocgen")
    parser.add_argument("--bruteforce", type=Path,
                        default=ROOT / "build" / "cmake" / "tools" / "bruteforce" / "bruteforce")
    parser.add_argument("--template", type=Path, default=ROOT / "template" / "sg13g2.tmpl")
    args = parser.parse_args(argv)
    if args.draws < 1:
        parser.error("--draws must be at least 1")
    for tool in (args.kocgen, args.bruteforce, args.template):
        if not tool.is_file():
            print(f"error: {tool} is missing", file=sys.stderr)
            return 2

    # start a clean run folder
    # Only a folder that an earlier draw made is removed, so that a mistyped --out cannot
    # delete anything else.
    folder = args.out or ROOT / "build" / "random_draw" / f"seed{args.seed}_n{args.draws}"
    if folder.exists():
        if not (folder / MARKER).is_file():
            print(f"error: {folder} exists and is not a run folder of this script", file=sys.stderr)
            return 2
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / MARKER).write_text(f"seed = {args.seed}\ndraws = {args.draws}\n")
    print(f"run folder = {folder}", flush=True)

    rng = random.Random(args.seed)
    counts = {"equal": 0, "differs": 0, "illegal": 0, "refused": 0, "error": 0}
    for k in range(args.draws):
        kind, line = run_draw(k, rng, args, folder)
        counts[kind] += 1
        print(line, flush=True)
    print("draws = " + ", ".join(f"{n} {kind}" for kind, n in counts.items()))
    print(f"score = {counts['equal']} of {args.draws} equal")
    return 1 if counts["error"] else 0


if __name__ == "__main__":
    sys.exit(main())
