"""Statistical eye of a pulse response: cursor distributions, Gaussian noise and random jitter."""

from dataclasses import dataclass

import numpy as np
from scipy.special import ndtr, ndtri

TARGET_BER = 1e-12

# Cursors under this many voltage bins join the Gaussian noise. Splitting a small shift between
# two bins widens the distribution by about |c| times the bin, far more than c squared.
EXACT_BINS = 2.0
VOLTAGE_BINS = 16384
TAIL_SIGMAS = 9.0


def q_factor(ber):
    """Gaussian margin in sigmas for a one-sided error probability (7.03 at 1e-12)."""
    return -ndtri(ber)


def victim_cursors(pulse, per_ui, indices):
    """Main cursor and every pre- and post-cursor of a pulse sampled at each index, one UI apart."""
    pulse = np.asarray(pulse, dtype=float)
    front = per_ui * (max(0, -int(np.min(indices))) // per_ui + 1)
    padded = np.concatenate([np.zeros(front), pulse, np.zeros(2 * per_ui)])
    main, others = [], []
    for index in indices:
        position = int(index) + front
        grid = padded[position % per_ui::per_ui]
        centre = position // per_ui
        main.append(grid[centre])
        others.append(np.delete(grid, centre))
    width = max(len(row) for row in others)
    return np.array(main), np.array([np.pad(row, (0, width - len(row))) for row in others])


def aggressor_cursors(pulse, per_ui, indices, shift):
    """Every cursor of the aggressor's pulse, its bits offset from the victim's by shift samples."""
    pulse = np.asarray(pulse, dtype=float)
    rows = [pulse[(index + shift) % per_ui::per_ui] for index in indices]
    width = max(len(row) for row in rows)
    return np.array([np.pad(row, (0, width - len(row))) for row in rows])


def opening_centre(pulse, per_ui):
    """Middle of the phases where the main cursor less every other cursor's magnitude is largest."""
    pulse = np.asarray(pulse, dtype=float)
    peak = int(np.argmax(pulse))
    indices = np.arange(peak - per_ui // 2, peak + per_ui // 2 + 1)
    main, others = victim_cursors(pulse, per_ui, indices)
    opening = main - np.sum(np.abs(others), axis=1)
    best = np.flatnonzero(opening >= opening.max() - 1e-9 * abs(opening.max()))
    return int(indices[best[best.size // 2]])


def worst_shift(victim, aggressor, per_ui):
    """Offset in samples of the aggressor's bits from the victim's that closes the peak-distortion eye most.

    The opening at each sampling phase is the main cursor less every other cursor's magnitude,
    the aggressor's included; the eye keeps its best phase, and the offset that leaves that
    smallest is taken.
    """
    victim, aggressor = np.asarray(victim, dtype=float), np.asarray(aggressor, dtype=float)
    peak = int(np.argmax(victim))
    indices = np.arange(max(peak - per_ui // 2, 0), min(peak + per_ui // 2, victim.size - 1) + 1)
    main, others = victim_cursors(victim, per_ui, indices)
    opening = main - np.sum(np.abs(others), axis=1)
    crosstalk = np.array([np.sum(np.abs(aggressor[phase::per_ui])) for phase in range(per_ui)])
    best = [np.max(opening - crosstalk[(indices + shift) % per_ui]) for shift in range(per_ui)]
    return int(np.argmin(best))


@dataclass
class Grid:
    step: float
    bins: int

    @property
    def edges(self):
        return (np.arange(self.bins + 1) - self.bins // 2 - 0.5) * self.step


def voltage_grid(main, others, sigma, bins=VOLTAGE_BINS):
    """One grid for every phase, wide enough for the largest signal plus its noise tail."""
    reach = np.max(np.abs(main) + np.sum(np.abs(others), axis=1)) + TAIL_SIGMAS * sigma
    bins += 1 - bins % 2
    return Grid(step=2 * reach / (bins - 9), bins=bins)


def _add_shifted(out, pdf, whole, weight):
    if weight == 0 or abs(whole) >= pdf.size:
        return
    if whole >= 0:
        out[whole:] += weight * pdf[:pdf.size - whole]
    else:
        out[:whole] += weight * pdf[-whole:]


def shifted(pdf, bins):
    """A distribution moved by a fractional number of bins, the mass split between the two nearest."""
    whole = int(np.floor(bins))
    part = bins - whole
    out = np.zeros_like(pdf)
    _add_shifted(out, pdf, whole, 1 - part)
    _add_shifted(out, pdf, whole + 1, part)
    return out


def signal_distribution(main, others, sigma, grid):
    """Distribution of main + sum of a_k c_k + noise for a bit of +1, a_k = +-1 with equal odds.

    Cursors too small for the grid are added to the noise's variance, which is what their sum
    tends to and errs on the wide side.
    """
    others = np.asarray(others, dtype=float)
    small = np.abs(others) < EXACT_BINS * grid.step
    variance = sigma ** 2 + np.sum(others[small] ** 2)

    pdf = np.zeros(grid.bins)
    pdf[grid.bins // 2] = 1
    pdf = shifted(pdf, main / grid.step)
    for cursor in others[~small]:
        pdf = 0.5 * (shifted(pdf, cursor / grid.step) + shifted(pdf, -cursor / grid.step))
    return with_noise(pdf, np.sqrt(variance), grid)


def with_noise(pdf, sigma, grid):
    """Convolution with a Gaussian, each bin's weight its exact share of the Gaussian's mass."""
    if sigma == 0:
        return pdf
    reach = int(np.ceil(TAIL_SIGMAS * sigma / grid.step)) + 1
    offsets = np.arange(-reach, reach + 1) * grid.step
    kernel = ndtr((offsets + grid.step / 2) / sigma) - ndtr((offsets - grid.step / 2) / sigma)
    # A direct sum, because an FFT's rounding would leave a floor near 1e-15 in the bathtub.
    return np.convolve(pdf, kernel / kernel.sum(), mode="same")


def below(cumulative, grid, voltage):
    """P(signal < voltage) from a distribution's cumulative sum at the bin edges."""
    return np.interp(voltage, grid.edges, cumulative)


def upper_lid(cumulative, grid, ber):
    """Lowest voltage that a bit of +1 falls under with probability ber."""
    index = int(np.searchsorted(cumulative, ber))
    if index == 0:
        return grid.edges[0]
    if index > grid.bins:
        return grid.edges[-1]
    low, high = cumulative[index - 1], cumulative[index]
    return grid.edges[index - 1] + (ber - low) / (high - low) * grid.step


def jitter_kernel(sigma_samples, tail=TAIL_SIGMAS):
    """Weights of a Gaussian sampling-phase jitter on the phase grid, sigma in samples."""
    if sigma_samples == 0:
        return np.ones(1)
    reach = int(np.ceil(tail * sigma_samples)) + 1
    offsets = np.arange(-reach, reach + 1)
    weights = ndtr((offsets + 0.5) / sigma_samples) - ndtr((offsets - 0.5) / sigma_samples)
    return weights / weights.sum()


@dataclass
class Eye:
    phase_ui: np.ndarray     # sampling phases, 0 where the peak-distortion eye opens most
    lid_v: np.ndarray        # upper lid at the target BER; the lower lid is its mirror
    ber: np.ndarray          # error rate at the threshold, both bits equally likely
    main_v: np.ndarray       # main cursor
    isi_v: np.ndarray        # sum of every other victim cursor's magnitude
    crosstalk_v: np.ndarray  # sum of the aggressor's cursor magnitudes
    threshold_v: float
    target: float
    grid: Grid
    cumulative: np.ndarray   # (phases, bins + 1), P(signal of a +1 bit < edge), jitter included

    @property
    def height_v(self):
        return 2 * self.lid_v

    def open_phases(self):
        """Phases of the contiguous stretch around the best one where the BER stays at the target or under."""
        good = self.ber <= self.target
        if not good.any():
            return np.zeros(0, dtype=int)
        best = int(np.argmin(self.ber))
        low = best
        while low > 0 and good[low - 1]:
            low -= 1
        high = best
        while high < good.size - 1 and good[high + 1]:
            high += 1
        return np.arange(low, high + 1)

    @property
    def width_ui(self):
        return self.open_phases().size * self.phase_step_ui

    @property
    def phase_step_ui(self):
        return float(self.phase_ui[1] - self.phase_ui[0])

    @property
    def centre(self):
        """Index of the tallest opening."""
        return int(np.argmax(self.lid_v))


def statistical_eye(pulse, per_ui, noise_v=0.0, jitter_s=0.0, ui_s=500e-12, aggressor=None,
                    aggressor_shift=0, threshold_v=0.0, target=TARGET_BER, span_ui=1.5,
                    bins=VOLTAGE_BINS):
    """The eye of a pulse sampled per_ui times a UI, at phases span_ui wide around its opening.

    Noise is Gaussian at the decision, jitter a Gaussian shift of the sampling phase (every random
    jitter source, rms-summed). Bits of the victim and the aggressor are independent and equally
    likely +-1; the aggressor's pulse is sampled shifted by aggressor_shift samples.
    """
    pulse = np.asarray(pulse, dtype=float)
    if pulse.ndim != 1 or pulse.size < per_ui or not np.all(np.isfinite(pulse)):
        raise ValueError("pulse must be a finite 1-D record at least one UI long")
    if noise_v < 0 or jitter_s < 0:
        raise ValueError("noise and jitter must not be negative")

    kernel = jitter_kernel(jitter_s / ui_s * per_ui)
    margin = kernel.size // 2
    centre = opening_centre(pulse, per_ui)
    half = int(round(span_ui * per_ui / 2))
    indices = np.arange(centre - half - margin, centre + half + margin + 1)

    main, others = victim_cursors(pulse, per_ui, indices)
    isi = np.sum(np.abs(others), axis=1)
    crosstalk = np.zeros_like(main)
    if aggressor is not None:
        crossing = aggressor_cursors(aggressor, per_ui, indices, aggressor_shift)
        crosstalk = np.sum(np.abs(crossing), axis=1)
        others = np.hstack([others, crossing])
    grid = voltage_grid(main, others, noise_v, bins)

    cumulative = np.empty((indices.size, grid.bins + 1))
    for row in range(indices.size):
        pdf = signal_distribution(main[row], others[row], noise_v, grid)
        cumulative[row] = np.concatenate([[0.0], np.cumsum(pdf)])

    # a jittered sampling phase averages the distributions of the phases it lands on
    kept = indices.size - 2 * margin
    jittered = sum(weight * cumulative[shift:shift + kept] for shift, weight in enumerate(kernel))
    keep = slice(margin, margin + kept)

    # both bits equally likely; a -1 bit's distribution is a +1 bit's mirrored, as every cursor's bits are symmetric
    ber = np.array([0.5 * (below(row, grid, threshold_v) + below(row, grid, -threshold_v)) for row in jittered])
    lids = np.array([upper_lid(row, grid, target) for row in jittered])
    return Eye(phase_ui=(indices[keep] - centre) / per_ui, lid_v=lids, ber=ber, main_v=main[keep],
               isi_v=isi[keep], crosstalk_v=crosstalk[keep], threshold_v=threshold_v, target=target,
               grid=grid, cumulative=jittered)
