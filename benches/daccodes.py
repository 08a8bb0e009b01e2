import os
import re
import sys

BITS = 11
CODES = 1 << BITS
REGION = 32
CAPS = 10
SAMPLED_UNITS = 31    # only the MSB plates sample the input


def lsb11(weights):
    """One LSB at 11 bits: the 1 Cu MSB step over 32."""
    return weights[5] / 32.0


def full_scale(weights):
    """Largest top-plate input for a differential input of +/-VDDA."""
    return SAMPLED_UNITS * weights[5]


def interval(code, weights, kicks=None):
    """Input range (top-plate volts) that gives this code.

    Bit b(10-m) compares the input with the sum that the earlier bits
    have switched in and reads 1 above it; a 1 sets the next pair UP. A pair
    off VCM also adds its kick to what the comparator sees, + on UP and - on DN,
    which lowers the threshold by as much.
    """
    kicks = kicks or [0.0] * CAPS
    low, high = float("-inf"), float("inf")
    level = 0.0
    kick = 0.0
    for m in range(BITS):
        bit = (code >> (BITS - 1 - m)) & 1
        threshold = level - kick
        if bit:
            low = max(low, threshold)
        else:
            high = min(high, threshold)
        if m < CAPS:
            step = weights[CAPS - 1 - m]
            level += step if bit else -step
            kick += kicks[CAPS - 1 - m] if bit else -kicks[CAPS - 1 - m]
    return low, high


def code_widths(weights):
    """Width of every code's input range inside full scale, 0 if absent."""
    limit = full_scale(weights)
    widths = []
    for code in range(CODES):
        low, high = interval(code, weights)
        low, high = max(low, -limit), min(high, limit)
        widths.append(max(0.0, high - low))
    return widths


def reachable_span(widths):
    """First and last code that an input inside full scale can give."""
    present = [code for code, width in enumerate(widths) if width > 0.0]
    if not present:
        raise ValueError("no code is reachable inside full scale")
    return present[0], present[-1]


def missing_per_region(weights):
    """Absent codes of each region, counting only codes between the reachable ends.

    Regions 0 and 63 lose their codes at the ends of the code range, where no MSB
    boundary lies, and those codes are beyond +/-VDDA, so they are left out (None).
    A code outside the reachable span is out of reach, not missing.
    """
    widths = code_widths(weights)
    first, last = reachable_span(widths)
    counts = [None]
    for region in range(1, CODES // REGION - 1):
        codes = [c for c in range(region * REGION, (region + 1) * REGION) if first <= c <= last]
        counts.append(sum(1 for c in codes if widths[c] <= 0.0))
    return counts + [None]


def mid_gap(weights):
    """Codes absent at the mid-scale boundary (regions 31 and 32)."""
    widths = code_widths(weights)
    return sum(1 for w in widths[31 * REGION:33 * REGION] if w <= 0.0)


def summary(weights):
    counts = [c for c in missing_per_region(weights) if c is not None]
    return {
        "mc_mean": sum(counts) / len(counts),
        "mc_min": min(counts),
        "mid_gap": mid_gap(weights),
        "lsb11_mv": lsb11(weights) * 1e3,
    }


def read_weights(text, prefix="dac_w"):
    """Weights from lines 'dac_wN = value'; every pair must be there once."""
    found = {}
    for line in text.splitlines():
        match = re.match(rf"\s*{prefix}(\d+)\s*=\s*(\S+)\s*$", line)
        if not match:
            continue
        bit = int(match.group(1))
        if bit in found:
            raise ValueError(f"{prefix}{bit} printed twice")
        found[bit] = float(match.group(2))
    missing = [b for b in range(CAPS) if b not in found]
    if missing:
        raise ValueError(f"no weight for pairs {missing}")
    weights = [found[b] for b in range(CAPS)]
    if weights[5] <= 0:
        raise ValueError("the 1 Cu MSB step is not positive")
    return weights


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ["SIGNOFF_DIR"]
    with open(os.path.join(folder, "run.log")) as log:
        weights = read_weights(log.read())
    for name, value in summary(weights).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
