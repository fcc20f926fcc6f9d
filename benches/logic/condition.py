# ----------------------------------------------------------------------------
# condition.py    model parameters moved while the slice runs
# ----------------------------------------------------------------------------

import copy
import numbers

import numpy as np


class ConditionError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Parameter sets between two conditions
# ----------------------------------------------------------------------------

def is_number(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool)


def numeric(value):
    """True for a number or a nested list holding only numbers."""
    if is_number(value):
        return True
    return isinstance(value, (list, tuple)) and all(numeric(v) for v in value)


def integral(value):
    """True for an integer or a nested list holding only integers."""
    if isinstance(value, (list, tuple)):
        return all(integral(v) for v in value)
    return isinstance(value, numbers.Integral) and not isinstance(value, bool)


def blend(start, end, weight, where="params"):
    """Parameters a share `weight` of the way from start to end.

    Real numbers and lists of them move in a straight line. Integers, text
    and flags hold the start's value until the weight reaches 1, because a
    count or a code has no value between two others. Two flat lists of
    unequal length are taken as responses trimmed where they fall below
    their floor, and the shorter is continued with zeros.
    """
    if not 0.0 <= weight <= 1.0:
        raise ConditionError(f"weight {weight} is outside 0 to 1")
    if isinstance(start, dict) or isinstance(end, dict):
        if not (isinstance(start, dict) and isinstance(end, dict)):
            raise ConditionError(f"{where}: a table against a value")
        if set(start) != set(end):
            missing = sorted(set(start) ^ set(end))
            raise ConditionError(f"{where}: keys {missing} are not in both")
        return {key: blend(start[key], end[key], weight, f"{where}.{key}")
                for key in start}
    if numeric(start) and numeric(end) and not (is_number(start) and is_number(end)) \
            and not (integral(start) and integral(end)):
        a, b = np.asarray(start, dtype=float), np.asarray(end, dtype=float)
        if a.ndim == 1 and b.ndim == 1 and a.size and b.size:
            a = np.pad(a, (0, max(0, b.size - a.size)))
            b = np.pad(b, (0, max(0, a.size - b.size)))
        if a.shape != b.shape:
            raise ConditionError(f"{where}: shapes {a.shape} and {b.shape} differ")
        return ((1.0 - weight) * a + weight * b).tolist()
    if isinstance(start, float) or isinstance(end, float):
        if not (is_number(start) and is_number(end)):
            raise ConditionError(f"{where}: a number against {start!r} or {end!r}")
        return (1.0 - weight) * float(start) + weight * float(end)
    return copy.deepcopy(end if weight >= 1.0 else start)


def shifted_strobe(params, shift_ps):
    """Parameters with every launch-to-clock delay of the strobe path
    longer by shift_ps."""
    if not np.isfinite(shift_ps):
        raise ConditionError(f"strobe shift {shift_ps!r} is not finite")
    out = copy.deepcopy(params)
    try:
        table = np.asarray(out["strobe"]["edge_delay_ps"], dtype=float)
    except (KeyError, TypeError, ValueError) as error:
        raise ConditionError(f"no strobe delay table: {error}") from None
    if table.ndim != 2 or table.shape[1] != 2:
        raise ConditionError("the strobe delay table is not (rising, falling) pairs")
    out["strobe"]["edge_delay_ps"] = (table + float(shift_ps)).tolist()
    return out


# ----------------------------------------------------------------------------
# A running model given other parameters
# ----------------------------------------------------------------------------

def same(a, b):
    """Deep equality of model attributes: arrays, tables, random
    generators and plain objects."""
    if type(a) is not type(b):
        return False
    if isinstance(a, np.ndarray):
        if a.shape != b.shape or a.dtype != b.dtype:
            return False
        if a.dtype.kind in "fc":
            return bool(np.array_equal(a, b, equal_nan=True))
        return bool(np.array_equal(a, b))
    if isinstance(a, dict):
        return set(a) == set(b) and all(same(a[k], b[k]) for k in a)
    if isinstance(a, (list, tuple)):
        return len(a) == len(b) and all(same(x, y) for x, y in zip(a, b))
    if isinstance(a, np.random.Generator):
        return same(a.bit_generator.state, b.bit_generator.state)
    if isinstance(a, float):
        return a == b or (a != a and b != b)
    if hasattr(a, "__dict__"):
        return same(vars(a), vars(b))
    return a == b


def retarget(model, build, params):
    """Gives a running model new parameters and keeps its state.

    build(params) must make a fresh model with the running model's own
    seed, skews and settings. Two fresh models, one on the running model's
    parameters and one on the new ones, show which attributes follow the
    parameters. Those are taken from the new model, and every other
    attribute (bits sent, strobe edges, decisions, controls, random
    streams) stays as it is. Returns the names taken.
    """
    before = build(model.params)
    after = build(params)
    if set(vars(before)) != set(vars(model)):
        raise ConditionError("the running model and a fresh one differ in their attributes")
    taken = []
    for name in vars(model):
        if not same(getattr(before, name), getattr(after, name)):
            setattr(model, name, getattr(after, name))
            taken.append(name)
    return taken
