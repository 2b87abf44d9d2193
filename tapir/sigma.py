"""Sample sigma of a mismatch figure and its one-sided 95% upper bound."""

import math
import re
import sys
from pathlib import Path

import numpy as np

# Standard normal quantile at 0.95. The bound is always at 95%, so no inverse error function is needed.
Z_95 = 1.6448536269514722


def chi_square_quantile(probability_z, degrees):
    """Chi-square quantile by the Wilson-Hilferty cube, from the normal quantile z of the same probability.

    Good to about 0.1% for 20 degrees of freedom or more, which is all that a 30- or 100-sample
    run needs.
    """
    spread = 2.0 / (9.0 * degrees)
    return degrees * (1.0 - spread + probability_z * math.sqrt(spread)) ** 3


def sigma_bound(values):
    """Sample sigma (n - 1) and its one-sided 95% upper bound, s * sqrt((n - 1) / chi2(0.05, n - 1))."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 3:
        raise ValueError(f"a sigma bound needs three values at least, not {values.size}")
    if not np.all(np.isfinite(values)):
        raise ValueError("values that are not finite")
    degrees = len(values) - 1
    sigma = float(np.std(values, ddof=1))
    return sigma, sigma * math.sqrt(degrees / chi_square_quantile(-Z_95, degrees))


def sample_values(folder, bench, figure):
    """Every mismatch sample's value of one figure, from the post logs that signoff sim leaves in folder."""
    logs = sorted(Path(folder, "spec", bench).glob("*_sample_*/post.log"),
                  key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))
    if not logs:
        raise ValueError(f"no sample of bench {bench} under {folder}")
    pattern = re.compile(rf"\s*{re.escape(figure)}\s*=\s*(\S+)\s*")
    values = []
    for log in logs:
        found = [match[1] for match in map(pattern.fullmatch, log.read_text().splitlines()) if match]
        if len(found) != 1:
            raise ValueError(f"{log} gives {len(found)} values of {figure}")
        values.append(float(found[0]))
    return values


def main(arguments):
    if len(arguments) != 3:
        sys.exit("usage: python3 -m tapir.sigma SIGNOFF_OUT BENCH FIGURE")
    try:
        values = sample_values(*arguments)
        sigma, bound = sigma_bound(values)
    except ValueError as error:
        sys.exit(f"sigma: {error}")
    print(f"samples = {len(values)}")
    print(f"sigma = {sigma:.4g}")
    print(f"sigma_upper_95 = {bound:.4g}")


if __name__ == "__main__":
    main(sys.argv[1:])
