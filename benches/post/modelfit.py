# Buffer model fit

import math

import numpy as np

from wrdata import DataError, interpolate

# Fit from a decade below the dominant pole to this multiple of the unity-gain frequency, where the model's pair must still hold.
FIT_TOP = 3.0

# Weight the decade below the unity-gain frequency and above it, since the model's UGF is the figure that is judged.
NEAR_WEIGHT = 3.0

MAX_ITERATIONS = 200
START_Q = 0.7
START_PAIR = 3.0

# Slew is taken as the steepest slope over this span, so that single solver points do not count.
SLOPE_SPAN = 20e-9
SLOPE_GRID = 2e-9


def response(parameters, frequency):
    s = 1j * np.asarray(frequency, dtype=float)
    gain = 10 ** (parameters["gain_db"] / 20)
    zero = 1 + s / parameters["zero_hz"]
    pole = 1 + s / parameters["pole_hz"]
    pair = 1 + s / (parameters["pair_q"] * parameters["pair_hz"]) + (s / parameters["pair_hz"]) ** 2
    return gain * zero / (pole * pair)


def unwrapped_phase(values):
    return np.unwrap(np.angle(values))


# Find the first fall through unity and the phase margin there
def unity(frequency, values):
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=complex)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise DataError("the sweep must hold rising frequencies")
    magnitude = np.abs(values)
    if np.any(magnitude == 0):
        raise DataError("the sweep holds a zero loop gain")
    phase = np.degrees(unwrapped_phase(values))

    # Wrap the first point into one turn, since a loop below crossover lags by 0 to 180 degrees
    phase += (phase[0] + 180.0) % 360.0 - 180.0 - phase[0]
    if not -180.0 < phase[0] <= 0.0:
        raise DataError(f"phase of {phase[0]:.1f} deg at the first point is not a loop below crossover")

    for i in range(len(frequency) - 1):
        if magnitude[i] >= 1 > magnitude[i + 1]:
            at = interpolate(-math.log(magnitude[i]), math.log(frequency[i]), -math.log(magnitude[i + 1]), math.log(frequency[i + 1]), 0.0)
            crossing_phase = interpolate(math.log(frequency[i]), phase[i], math.log(frequency[i + 1]), phase[i + 1], at)
            return math.exp(at), 180.0 + crossing_phase
    if magnitude[0] < 1:
        raise DataError(f"loop gain is below unity from the first point at {frequency[0]:g} Hz")
    raise DataError(f"loop gain never falls through unity up to {frequency[-1]:g} Hz")


# Fit gain, dominant pole, zero and complex pair to a return ratio
def fit_loop(frequency, values):
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=complex)
    ugf, _ = unity(frequency, values)
    magnitude = np.abs(values)
    phase = unwrapped_phase(values)
    phase -= 2 * math.pi * round(phase[0] / (2 * math.pi))
    if abs(phase[0]) > math.pi / 4:
        raise DataError(f"phase at {frequency[0]:g} Hz is {math.degrees(phase[0]):.1f} deg, the sweep must start near DC")

    # Take the gain at the lowest frequency and the pole at -45 degrees
    gain_db = 20 * math.log10(magnitude[0])
    below = np.nonzero(phase < -math.pi / 4)[0]
    if len(below) == 0 or below[0] == 0:
        raise DataError("the phase never passes -45 deg after the first point")
    k = below[0]
    pole = math.exp(interpolate(phase[k - 1], math.log(frequency[k - 1]), phase[k], math.log(frequency[k]), -math.pi / 4))

    chosen = (frequency >= pole / 10) & (frequency <= FIT_TOP * ugf)
    if chosen.sum() < 8:
        raise DataError(f"only {chosen.sum()} points between {pole / 10:g} Hz and {FIT_TOP * ugf:g} Hz to fit")
    points = frequency[chosen]
    log_magnitude = np.log(magnitude[chosen])
    target_phase = phase[chosen]
    weight = np.where(points > ugf / 10, NEAR_WEIGHT, 1.0)

    # The zero is fitted as a signed time constant, so that no zero and a right-half-plane zero stay smooth
    def unpack(theta):
        zero_hz = math.inf if theta[1] == 0 else ugf / theta[1]
        return {"gain_db": gain_db, "pole_hz": math.exp(theta[0]), "zero_hz": zero_hz, "pair_hz": math.exp(theta[2]), "pair_q": math.exp(theta[3])}

    def residual(theta):
        model = response(unpack(theta), points)
        model_phase = unwrapped_phase(model)
        model_phase += 2 * math.pi * round((target_phase[0] - model_phase[0]) / (2 * math.pi))
        return np.concatenate([weight * (np.log(np.abs(model)) - log_magnitude), weight * (model_phase - target_phase)])

    theta = np.array([math.log(pole), 0.0, math.log(START_PAIR * ugf), math.log(START_Q)])
    theta, cost = levenberg_marquardt(residual, theta)
    fitted = unpack(theta)
    fitted["cost"] = cost
    return fitted


def levenberg_marquardt(residual, theta):
    damping = 1e-2
    r = residual(theta)
    cost = float(r @ r)
    for _ in range(MAX_ITERATIONS):
        jacobian = np.empty((len(r), len(theta)))
        for j in range(len(theta)):
            delta = np.zeros(len(theta))
            delta[j] = 1e-6
            jacobian[:, j] = (residual(theta + delta) - r) / 1e-6
        normal = jacobian.T @ jacobian
        step = np.linalg.solve(normal + damping * np.diag(np.diag(normal)) + 1e-12 * np.eye(len(theta)), -jacobian.T @ r)
        trial = theta + step
        r_trial = residual(trial)
        cost_trial = float(r_trial @ r_trial)
        if math.isfinite(cost_trial) and cost_trial < cost:
            theta, r, cost = trial, r_trial, cost_trial
            damping /= 3
            if np.max(np.abs(step)) < 1e-9:
                break
        else:
            damping *= 4
            if damping > 1e12:
                break
    if not math.isfinite(cost):
        raise DataError("the fit did not converge")
    return theta, cost


# Take the steepest rise and fall of a step over a short span
def slew(time, output):
    time = np.asarray(time, dtype=float)
    output = np.asarray(output, dtype=float)
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise DataError("the step must hold rising times")
    if time[-1] - time[0] < 10 * SLOPE_SPAN:
        raise DataError(f"the step lasts {time[-1] - time[0]:g} s, too short for a slope over {SLOPE_SPAN:g} s")
    grid = np.arange(time[0], time[-1], SLOPE_GRID)
    uniform = np.interp(grid, time, output)
    span = int(round(SLOPE_SPAN / SLOPE_GRID))
    slope = (uniform[span:] - uniform[:-span]) / (grid[span:] - grid[:-span])
    rise, fall = float(slope.max()), float(-slope.min())
    if rise <= 0 or fall <= 0:
        raise DataError("the step does not both rise and fall")
    return rise * 1e-6, fall * 1e-6

