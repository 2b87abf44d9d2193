"""Mismatch Monte Carlo of a design bench outside sign-off: one ngspice run per fixed seed."""

import argparse
import os
import re
import statistics
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "tapir.limits.toml"
CONFIG = ROOT / "signoff" / "tapir.toml"
FIGURE = re.compile(r"\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*")


class MonteCarloError(Exception):
    """A run that failed, or a figure that is missing or unreadable."""


def corner(name, limits=LIMITS):
    """Process, supply, temperature and passive corners of one corner of the limits file."""
    corners = {entry["name"]: entry for entry in tomllib.loads(Path(limits).read_text())["corner"]}
    if name not in corners:
        raise MonteCarloError(f"no corner {name} in {limits} (it has {', '.join(corners)})")
    return corners[name]


def deck(bench, entry, seed, models, options):
    """The bench with the corner's mismatch models, seed and supply in place of its own."""
    bench = Path(bench).resolve()
    lines = bench.read_text().splitlines()
    header = [
        f".lib {models}/cornerMOSlv.lib mos_{entry['process']}_mismatch",
        f".lib {models}/cornerRES.lib res_{entry.get('res', 'typ')}_mismatch",
        f".lib {models}/cornerCAP.lib cap_{entry.get('cap', 'typ')}_mismatch",
        f".option seed={seed} {options}",
        f".temp {entry['temp']}",
    ]
    body = []
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == ".lib":
            continue
        if words and words[0].lower() == ".include" and not Path(words[1]).is_absolute():
            line = f".include {(bench.parent / words[1]).resolve()}"
        if words and words[0].lower() == ".end":
            params = {"vdd": entry["vdd"], **entry.get("params", {})}
            body += [f".param {name}={value}" for name, value in params.items()]
        body.append(line)
    if not any(line.strip().lower() == ".end" for line in body):
        raise MonteCarloError(f"{bench} has no .end line")
    return "\n".join([lines[0], *header, *body]) + "\n"


def figures(log):
    """name = number lines of one run. A run that printed an error or no figure fails."""
    found = {}
    for line in log.splitlines():
        if line.strip().lower().startswith("error"):
            raise MonteCarloError(f"the run reported '{line.strip()}'")
        match = FIGURE.fullmatch(line)
        if match:
            found[match[1]] = float(match[2])
    if not found:
        raise MonteCarloError("the run printed no figure")
    return found


def summary(samples):
    """Mean, sample sigma, smallest and largest of every figure over the samples, which must all have it."""
    names = list(samples[0])
    for number, found in enumerate(samples, 1):
        if sorted(found) != sorted(names):
            raise MonteCarloError(f"sample {number} has figures {sorted(found)}, the first {sorted(names)}")
    if len(samples) < 2:
        raise MonteCarloError("a sigma needs two samples at least")
    table = {}
    for name in names:
        values = [found[name] for found in samples]
        table[name] = (statistics.fmean(values), statistics.stdev(values), min(values), max(values))
    return table


def environment(folder):
    """ngspice start-up file with the kit's compact models, one thread a run."""
    osdi = sorted(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        raise MonteCarloError("no compact models under $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi")
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return {**os.environ, "SPICE_USERINIT_DIR": str(folder), "PDK": "ihp-sg13g2"}


def run(bench, corner_name, seeds, jobs, out):
    entry = corner(corner_name)
    models = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models")
    options = tomllib.loads(CONFIG.read_text())["spice"]["options"]
    out = Path(out).resolve()
    env = environment(out)

    def one(seed):
        folder = out / f"{corner_name}_seed_{seed}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.sp").write_text(deck(bench, entry, seed, models, options))
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, capture_output=True, text=True)
        (folder / "run.log").write_text(result.stdout + result.stderr)
        if result.returncode:
            raise MonteCarloError(f"seed {seed}: ngspice exited with {result.returncode}, see {folder / 'run.log'}")
        try:
            return figures(result.stdout)
        except MonteCarloError as error:
            raise MonteCarloError(f"seed {seed}: {error}, see {folder / 'run.log'}") from None

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(one, seeds))


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m tapir.montecarlo")
    parser.add_argument("bench")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--first-seed", type=int, default=1)
    parser.add_argument("-j", "--jobs", type=int, default=4)
    parser.add_argument("--out", default="build/montecarlo")
    parser.add_argument("--figures", help="the figures to summarise, with commas between them (default: all)")
    options = parser.parse_args(arguments)
    seeds = range(options.first_seed, options.first_seed + options.samples)
    try:
        samples = run(options.bench, options.corner, seeds, options.jobs, options.out)
        if options.figures:
            wanted = options.figures.split(",")
            missing = sorted({name for found in samples for name in wanted if name not in found})
            if missing:
                raise MonteCarloError(f"no value of {', '.join(missing)} in some sample")
            samples = [{name: found[name] for name in wanted} for found in samples]
        table = summary(samples)
    except MonteCarloError as error:
        sys.exit(f"montecarlo: {error}")

    names = list(table)
    lines = [",".join(["seed", *names])]
    lines += [",".join([str(seed), *(f"{found[name]:.6g}" for name in names)]) for seed, found in zip(seeds, samples)]
    Path(options.out, f"{options.corner}.csv").write_text("\n".join(lines) + "\n")
    print(f"{options.bench} at {options.corner}, seeds {seeds.start} to {seeds.stop - 1}")
    print(f"{'figure':<20} {'mean':>12} {'sigma':>12} {'min':>12} {'max':>12}")
    for name, (mean, sigma, low, high) in table.items():
        print(f"{name:<20} {mean:12.5g} {sigma:12.4g} {low:12.5g} {high:12.5g}")


if __name__ == "__main__":
    main()
