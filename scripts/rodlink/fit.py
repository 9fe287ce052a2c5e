"""Stage transfer functions fitted to measured responses.

Each stage at each code is H(s) = (n0 + n1 s + n2 s^2) / ((1 + s/wd) (1 + s/wp)), with wd the dominant pole and
wp the parasitic pole (wd <= wp). The numerator is solved linearly for each pair of poles, and the poles are found
by a grid search on a log axis followed by a pattern search of at most SEARCH_EVALUATIONS steps. Where the
data leave the two poles free to trade against the zeros, the search stops at that count, and the fit is judged by
its error alone.
"""

import numpy as np

BAND = (10e6, 10e9)
WORST_ERROR_DB = 1.0
WORST_PHASE_DEG = 10.0
SEARCH_EVALUATIONS = 2400


def stage_response(frequency, numerator, dominant_hz, parasitic_hz):
    """H(j 2 pi f) of a stage with the given numerator (n0, n1, n2) and poles in Hz."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    n0, n1, n2 = numerator
    return (n0 + n1 * s + n2 * s**2) / ((1 + s / (2 * np.pi * dominant_hz)) * (1 + s / (2 * np.pi * parasitic_hz)))


def _solve(s, target, weight, dominant_hz, parasitic_hz):
    """Numerator and weighted squared error for one pair of poles."""
    denominator = (1 + s / (2 * np.pi * dominant_hz)) * (1 + s / (2 * np.pi * parasitic_hz))
    basis = np.stack([np.ones_like(s), s, s**2], axis=1) / denominator[:, None] * weight[:, None]
    # scale the columns so that the solve is well conditioned across nine decades of s
    scale = np.abs(basis).max(axis=0)
    basis = basis / scale
    goal = target * weight
    stacked = np.concatenate([basis.real, basis.imag])
    (c0, c1, c2), *_ = np.linalg.lstsq(stacked, np.concatenate([goal.real, goal.imag]), rcond=None)
    coefficients = np.array([c0, c1, c2]) / scale
    error = float(np.sum(np.abs(basis @ np.array([c0, c1, c2]) - goal) ** 2))
    return coefficients, error


def fit_stage(frequency, response, band=BAND, grid_points=48):
    """Fit one measured response. Returns a dict with numerator, dominant_hz, parasitic_hz and the worst
    magnitude (dB) and phase (degrees) errors over the band.

    The error is weighted by 1/|H|, so that it is relative at every frequency. A response that is not finite,
    that has fewer than ten points in the band, or that the form cannot follow within WORST_ERROR_DB and
    WORST_PHASE_DEG raises ValueError.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if len(frequency) != len(response) or not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(response)):
        raise ValueError("a response must be finite, with one value a frequency")
    inside = (frequency >= band[0] * 0.999) & (frequency <= band[1] * 1.001)
    if inside.sum() < 10:
        raise ValueError(f"only {inside.sum()} points between {band[0]:g} and {band[1]:g} Hz")
    if np.any(np.abs(response[inside]) == 0):
        raise ValueError("a response has a zero point in the band")
    f = frequency[inside]
    target = response[inside]
    s = 2j * np.pi * f
    weight = 1 / np.abs(target)

    def cost(log_dominant, log_parasitic):
        return _solve(s, target, weight, np.exp(log_dominant), np.exp(log_parasitic))[1]

    # coarse grid, dominant pole at or below the parasitic pole
    axis = np.log(np.geomspace(band[0], 20 * band[1], grid_points))
    best = (np.inf, 0.0, 0.0)
    for i, log_dominant in enumerate(axis):
        for log_parasitic in axis[i:]:
            error = cost(log_dominant, log_parasitic)
            if error < best[0]:
                best = (error, log_dominant, log_parasitic)

    # pattern search in log frequency, for a fixed number of evaluations at most
    error, log_dominant, log_parasitic = best
    step = axis[1] - axis[0]
    evaluations = 0
    while step > 1e-5 and evaluations < SEARCH_EVALUATIONS:
        moved = False
        for delta_dominant, delta_parasitic in ((step, 0), (-step, 0), (0, step), (0, -step), (step, step), (-step, -step)):
            trial_dominant = log_dominant + delta_dominant
            trial_parasitic = log_parasitic + delta_parasitic
            if trial_dominant > trial_parasitic:
                continue
            trial = cost(trial_dominant, trial_parasitic)
            evaluations += 1
            if trial < error:
                error, log_dominant, log_parasitic, moved = trial, trial_dominant, trial_parasitic, True
        # lengthen the step along a valley, shorten it at a minimum
        step = min(2 * step, axis[1] - axis[0]) if moved else step / 2

    dominant_hz, parasitic_hz = float(np.exp(log_dominant)), float(np.exp(log_parasitic))
    numerator, _ = _solve(s, target, weight, dominant_hz, parasitic_hz)
    model = stage_response(f, numerator, dominant_hz, parasitic_hz)
    error_db = float(np.max(np.abs(20 * np.log10(np.abs(model) / np.abs(target)))))
    error_deg = float(np.max(np.abs(np.degrees(np.angle(model / target)))))
    if not np.isfinite(error_db) or error_db > WORST_ERROR_DB or error_deg > WORST_PHASE_DEG:
        raise ValueError(f"the fit misses the response by {error_db:.2f} dB and {error_deg:.1f} degrees")
    return {"numerator": tuple(float(value) for value in numerator), "dominant_hz": dominant_hz,
            "parasitic_hz": parasitic_hz, "error_db": error_db, "error_deg": error_deg}
