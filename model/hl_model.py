"""Access time, sense margin and leakage spread of hoard-latch, from block-level parameters.

Times are in s, voltages in V, currents in A and capacitances in F.
"""

import math


# access path

def chain_delay(stages, stage_delay):
    return stages * stage_delay


def bitline_split(read_current, pulse, bitline_capacitance):
    """Split held on the floating bitlines once the row ground is back high.

    The read buffer stays in saturation while the falling bitline is within a threshold of the
    supply, which the swing limit keeps, so the current is taken as constant over the pulse. The
    pulse is the row ground's width at half the supply, which the decode delay does not enter
    because both edges of WLEN_R pass through the same row driver.
    """
    return read_current * pulse / bitline_capacitance


def sense_split(equation, transistors):
    """Split that the sense margin and the decision time use: the smaller of the equation's and the
    column run's, because the equation takes the read current at mid-pulse as constant."""
    return min(equation, transistors)


def fit_resolve(splits, times):
    """Least-squares fit of a regenerative latch's decision time, t = offset - tau*ln(split).

    Returns (offset, tau). Every split must be positive and at least two must differ.
    """
    if len(splits) != len(times) or len(splits) < 2:
        raise ValueError("the resolve fit needs at least two (split, time) pairs")
    if min(splits) <= 0:
        raise ValueError("a split for the resolve fit is not positive")
    logs = [math.log(split) for split in splits]
    mean_log = sum(logs) / len(logs)
    mean_time = sum(times) / len(times)
    spread = sum((x - mean_log) ** 2 for x in logs)
    if spread == 0:
        raise ValueError("the resolve fit needs two different splits")
    slope = sum((x - mean_log) * (t - mean_time) for x, t in zip(logs, times)) / spread
    return mean_time - slope * mean_log, -slope


def resolve_time(split, offset, tau):
    if split <= 0:
        raise ValueError("no positive split to resolve")
    return offset - tau * math.log(split)


def access_time(clock, stages, stage_delay, enable, split, resolve, output_delays):
    """CLK to the last Q: clock buffer and go, the chain to the sense-start tap, SE, the
    amplifier's decision at the split, and the slower of the output latch's two edges.

    resolve is the (offset, tau) pair of fit_resolve.
    """
    return (clock + chain_delay(stages, stage_delay) + enable + resolve_time(split, *resolve)
            + max(output_delays))


# sense margin

def normal_tail(z):
    """Share of a normal population above z sigma."""
    return 0.5 * math.erfc(z / math.sqrt(2))


def log10_normal_tail(z):
    """log10 of normal_tail, also where the share underflows a float."""
    share = normal_tail(z)
    if share > 1e-300:
        return math.log10(share)
    # asymptotic series of erfc
    return (-z * z / 2 - math.log(z * math.sqrt(2 * math.pi)) + math.log1p(-1 / (z * z))) / math.log(10)


def split_sigma(split, read_current_sigma_share):
    """The split follows the read current, so its relative spread is that of the current."""
    return split * read_current_sigma_share


def sense_fail(split, split_spread, offset_mean, offset_sigma):
    """Share of columns that misread, the worse of reading a 1 and reading a 0.

    A 1 is misread when the offset exceeds the split, a 0 when it falls below minus the split, so
    the mean offset favours one of them. Returns (share, log10 share, margin in sigma).
    """
    sigma = math.hypot(split_spread, offset_sigma)
    if sigma <= 0:
        raise ValueError("no spread for the sense margin")
    margins = [(split - offset_mean) / sigma, (split + offset_mean) / sigma]
    worst = min(margins)
    return normal_tail(worst), log10_normal_tail(worst), worst


# statistics

def mean_sigma(values):
    if len(values) < 2:
        raise ValueError("a spread needs at least two values")
    mean = sum(values) / len(values)
    variance = sum((v - mean) ** 2 for v in values) / (len(values) - 1)
    return mean, math.sqrt(variance)


def normal_quantile(share):
    """z such that normal_tail(z) = 1 - share, by bisection on erfc."""
    if not 0 < share < 1:
        raise ValueError("a quantile needs a share between 0 and 1")
    low, high = -40.0, 40.0
    for _ in range(200):
        middle = (low + high) / 2
        if 1 - normal_tail(middle) < share:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def fit_lognormal(currents):
    """(mu, sigma) of ln(current). Every current must be positive."""
    if min(currents) <= 0:
        raise ValueError("a leakage current is not positive, so no lognormal fits")
    return mean_sigma([math.log(current) for current in currents])


def lognormal_quantile(mu, sigma, share):
    return math.exp(mu + sigma * normal_quantile(share))


def lognormal_mean(mu, sigma):
    return math.exp(mu + sigma * sigma / 2)


def worst_of(bits, mu, sigma):
    """Median of the largest cell current among bits cells."""
    return lognormal_quantile(mu, sigma, 0.5 ** (1 / bits))


def supply_decade(low_supply, low_current, high_supply, high_current):
    """Supply step, in V, that raises the leakage tenfold (drain-induced barrier lowering)."""
    if low_current <= 0 or high_current <= 0 or high_current == low_current:
        raise ValueError("the leakage does not change with the supply")
    return (high_supply - low_supply) / math.log10(high_current / low_current)
