"""Reading a measured record: one finite sequence of numbers, or an error that says what is wrong."""
import numpy as np


def numbers(values, error, what):
    """values as a 1-D float array; raise error(message) if missing, not numbers, not 1-D or not finite."""
    if values is None:
        raise error(f"no {what} was given")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as cause:
        raise error(f"the {what} is not a sequence of numbers: {cause}") from None
    if array.ndim != 1:
        raise error(f"the {what} must be one sequence, not an array of shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise error(f"the {what} holds {int(np.sum(~np.isfinite(array)))} values that are not finite")
    return array
