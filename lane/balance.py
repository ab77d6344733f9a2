import numpy as np

from monitor import FULL, MonitorError

LEVELS = ("ones", "zeros")
HALF = 1 << 7

# a bit whose own balance lies more than REACH codes from its code agrees or disagrees at every shift within REACH,
# so it cannot place the balance and is left out; the zeros beyond the summer's limit lie about 20 codes out
REACH = 8


def judged(code, data):
    """The level that a monitor bit at this code and data decision judges, or None: the ones at a positive code and
    the zeros at a negative one, full scale and code 0 left out."""
    if code is None or code == 0 or abs(code) >= FULL:
        return None
    if code > 0 and data == 1:
        return "ones"
    if code < 0 and data == 0:
        return "zeros"
    return None


def balance_magnitude(levels, target, level):
    """Fractional code magnitude at which the reference DAC's threshold table reaches the target, on the positive
    half for the ones and the negative half for the zeros, extended beyond either end by its end step."""
    table = np.asarray(levels, dtype=float)
    if table.shape != (2 * HALF,) or not np.all(np.isfinite(table)):
        raise MonitorError(f"the reference table must hold {2 * HALF} finite thresholds")
    half = table[:HALF] if level == "ones" else -table[HALF:]
    if np.any(np.diff(half) <= 0):
        raise MonitorError(f"the reference table does not rise over the {level}' codes")
    magnitudes = np.arange(HALF, dtype=float)
    target = target if level == "ones" else -target
    if target < half[0]:
        return (target - half[0]) / (half[1] - half[0])
    if target > half[-1]:
        return HALF - 1 + (target - half[-1]) / (half[-1] - half[-2])
    return float(np.interp(target, half, magnitudes))


def level_balance(model_bits, levels, level):
    """Balance of one level from the model's bits and the lane's decisions on them.

    model_bits holds (code, level_v, threshold_v, agreed) for each judged bit, agreed being 1 where the lane's
    monitor agreed with the data. Each bit's own balance code is where the model's threshold, its reference part
    moved along the table, meets the bit's level, and the monitor agrees at any code short of it. Only the bits
    within REACH of their code are counted. The model's balance is the median of their own balances. A lane whose
    balance lies d codes beyond the model's agrees on the bits whose own balance, moved by d, still lies beyond
    their code, so the lane's count fixes d to an interval between two bits' distances from their codes."""
    own, shifts, agree = [], [], 0
    for code, level_v, threshold_v, agreed in model_bits:
        magnitude = abs(code)
        index = magnitude if code > 0 else HALF + magnitude
        rest = threshold_v - levels[index]
        balance = balance_magnitude(levels, level_v - rest, level)
        if abs(balance - magnitude) > REACH:
            continue
        own.append(balance)
        shifts.append(balance - magnitude)
        agree += int(agreed)
    count = len(own)
    if count == 0:
        raise MonitorError(f"no monitor bit on the {level} lies within {REACH} codes of its balance")
    shifts = np.sort(shifts)[::-1]
    low = -shifts[agree - 1] if agree > 0 else -np.inf
    high = -shifts[agree] if agree < count else np.inf
    model = float(np.median(own))
    return {"bits": count, "agree": agree, "model_code": model, "low": float(low), "high": float(high)}


def monitor_balance(lane_bits, model_bits, levels):
    """Each level's balance from the lane's monitor bits and the model's on the same bits and codes, and a message
    for each level whose balance lies beyond the codes run.

    lane_bits holds (bit, code, data, monitor) of the lane and model_bits (bit, code, data, level_v, threshold_v) of
    the model, in the same order. A lane bit whose data decision differs from the model's fails, because the
    threshold's term follows that decision. The lane's balance is taken at the middle of its interval, whose width
    is the resolution. An interval open on one side, where the monitor agreed on all the level's bits within reach
    or on none, has its closed end kept as the shift and no error."""
    lane_bits, model_bits = list(lane_bits), list(model_bits)
    if len(lane_bits) != len(model_bits):
        raise MonitorError(f"{len(lane_bits)} lane monitor bits against {len(model_bits)} of the model")
    grouped = {level: [] for level in LEVELS}
    for (bit, code, data, monitor), (model_bit, model_code, model_data, level_v, threshold_v) in zip(lane_bits,
                                                                                                   model_bits):
        if (bit, code) != (model_bit, model_code):
            raise MonitorError(f"lane bit {bit} at code {code} against the model's bit {model_bit} at code {model_code}")
        if monitor not in (0, 1) or data not in (0, 1) or model_data not in (0, 1):
            raise MonitorError(f"bit {bit} holds a decision other than 0 and 1")
        if not (np.isfinite(level_v) and np.isfinite(threshold_v)):
            raise MonitorError(f"the model's level or threshold of bit {bit} is not finite")
        level = judged(code, data)
        if level is None:
            continue
        if model_data != data:
            raise MonitorError(f"the lane decided {data} on bit {bit} and the model {model_data}")
        grouped[level].append((code, level_v, threshold_v, int(monitor == data)))

    results, beyond = {}, []
    for level in LEVELS:
        found = level_balance(grouped[level], levels, level)
        low, high = found["low"], found["high"]
        if not np.isfinite(low) or not np.isfinite(high):
            side = "all" if found["agree"] == found["bits"] else "none of"
            end = high if np.isfinite(high) else low
            beyond.append(f"the monitor agreed with the data on {side} the {found['bits']} {level} within reach at its "
                          f"codes, so its balance lies beyond {end:+.2f} codes from the model's and is not located")
            found.update(shift=end, error=np.inf, width=np.inf)
        else:
            shift = (low + high) / 2
            found.update(shift=shift, error=abs(shift), width=high - low)
        results[level] = found
    return results, beyond


def read_model_bits(path):
    """(bit, code, data, level_v, threshold_v) of each line of the model's lane monitor file."""
    rows = []
    for number, line in enumerate(path.read_text().split("\n"), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        try:
            if len(words) != 5:
                raise ValueError
            bit, code, data = (int(word) for word in words[:3])
            level_v, threshold_v = float(words[3]), float(words[4])
        except ValueError:
            raise MonitorError(f"{path.name} line {number}: {line!r} is not a bit, code, decision, level and "
                               "threshold") from None
        rows.append((bit, code, data, level_v, threshold_v))
    if not rows:
        raise MonitorError(f"{path.name} holds no monitor bit")
    return rows


def balance_figures(results):
    """Figures of both levels' balance: each level's balance in the model and, where located, in the lane, and where
    both are located, the larger error and the wider interval."""
    figures = {}
    for level in LEVELS:
        found = results[level]
        figures[f"model_monitor_balance_{level}_code"] = found["model_code"]
        if np.isfinite(found["error"]):
            figures[f"monitor_balance_{level}_code"] = found["model_code"] + found["shift"]
    if all(np.isfinite(results[level]["error"]) for level in LEVELS):
        figures["monitor_balance_error_codes"] = max(results[level]["error"] for level in LEVELS)
        figures["monitor_balance_width_codes"] = max(results[level]["width"] for level in LEVELS)
    return figures
