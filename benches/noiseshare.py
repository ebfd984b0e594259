# ============================================================================
# noiseshare.py     Noise shares and the comparator's decision noise
# ============================================================================

import collections
import math
import os
import pathlib
import re
import sys

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LARGEST = 5
DECISION_PART = "xdut.xdecide."
GAIN = re.compile(rf"(?m)^preamp_gain\s*=\s*({NUMBER})\s*$")

# A device's total, not one of its parts: MOSFET totals end in the model
# name, resistor totals in the body or head section.
CONTRIBUTION = re.compile(rf"(?m)^onoise_total[._]([mr])\.(\S+?)\s*=\s*({NUMBER})\s*$")
TOTAL        = re.compile(rf"(?m)^onoise_total\s*=\s*({NUMBER})\s*$")
PART         = re.compile(r"\.(id|1overf|rs|rd|rg|rbps|rbpd|rbpb|rbsb|rbdb|igs|igd|igb)$|_(thermal|1overf)$")


class NoiseLogError(Exception):
    """The log holds no usable noise breakdown."""


def contributions(text):
    """Each device's integrated output noise in V rms, keyed by its instance path."""
    found = collections.defaultdict(float)
    for kind, name, value in CONTRIBUTION.findall(text):
        if PART.search(name):
            continue
        if kind == "m":
            name = re.sub(r"\.msky130\w*$", "", name)
        else:
            name = re.sub(r"\.r(body|head|end)\w*$", "", name)
        found[name] += float(value) ** 2
    if not found:
        raise NoiseLogError("no device contributions in the log")
    return {name: math.sqrt(power) for name, power in found.items()}


def total(text):
    match = TOTAL.search(text)
    if not match:
        raise NoiseLogError("no onoise_total in the log")
    return float(match[1])


def largest(shares, count=LARGEST):
    """The count largest contributions, largest first."""
    return sorted(shares.items(), key=lambda item: item[1], reverse=True)[:count]


def figure_name(path):
    name = re.sub(r"^xdut\.", "", path)
    return "share_" + re.sub(r"\W", "_", name) + "_mv"


def check(shares, whole):
    """The contributions must add up, in power, to the total that ngspice printed."""
    summed = math.sqrt(sum(value ** 2 for value in shares.values()))
    if not math.isclose(summed, whole, rel_tol=0.02):
        raise NoiseLogError(f"contributions add to {summed:.4g} V against a total of {whole:.4g} V")


def gain(text):
    match = GAIN.search(text)
    if not match:
        raise NoiseLogError("no preamp_gain in the log")
    value = float(match[1])
    if not value > 0:
        raise NoiseLogError(f"preamplifier gain of {value:g}")
    return value


def comparator_noise(shares, preamp_gain, part=DECISION_PART):
    """The comparator's and the DAC's own noise at the preamplifier output, in V
    rms at the comparator input."""
    own = [value for path, value in shares.items() if path.startswith(part)]
    if not own:
        raise NoiseLogError(f"no contributions under {part}")
    return math.sqrt(sum(value ** 2 for value in own)) / preamp_gain


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    text = (folder / "shares.txt").read_text(errors="replace")
    shares = contributions(text)
    filtered = total(text)
    check(shares, filtered)
    for path, value in largest(shares):
        print(f"{figure_name(path)} = {value * 1e3:.4f}")

    # decision noise
    preamp = (folder / "preamp.txt").read_text(errors="replace")
    preamp_shares = contributions(preamp)
    check(preamp_shares, total(preamp))
    comparator = comparator_noise(preamp_shares, gain((folder / "gain.txt").read_text(errors="replace")))
    print(f"comparator_mv = {comparator * 1e3:.5f}")
    print(f"decision_mv = {math.hypot(filtered, comparator) * 1e3:.5f}")


if __name__ == "__main__":
    try:
        main()
    except (NoiseLogError, OSError, KeyError) as error:
        print(f"noiseshare: {error}", file=sys.stderr)
        sys.exit(1)
