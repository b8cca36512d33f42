"""Linear-system helpers."""

import numpy as np


def expm(matrix):
    """Matrix exponential by scaling and squaring of a Taylor series."""
    matrix = np.asarray(matrix, dtype=float)
    norm = np.linalg.norm(matrix, 1)
    squarings = max(0, int(np.ceil(np.log2(norm))) + 1) if norm > 0.5 else 0
    scaled = matrix / (2.0 ** squarings)
    result = np.eye(matrix.shape[0])
    term = np.eye(matrix.shape[0])
    for order in range(1, 30):
        term = term @ scaled / order
        result = result + term
        if np.linalg.norm(term, 1) < 1e-18 * np.linalg.norm(result, 1):
            break
    for _ in range(squarings):
        result = result @ result
    return result


def hold_step(a, b, duration):
    """State and input matrices over one interval with the input held constant."""
    states = a.shape[0]
    inputs = b.shape[1]
    augmented = np.zeros((states + inputs, states + inputs))
    augmented[:states, :states] = a
    augmented[:states, states:] = b
    exponential = expm(augmented * duration)
    return exponential[:states, :states], exponential[:states, states:]


def impulse_response(numerator, denominator, samples):
    """Impulse response of numerator(z) / denominator(z), both in descending powers of z."""
    numerator = np.atleast_1d(np.asarray(numerator, dtype=float))
    denominator = np.atleast_1d(np.asarray(denominator, dtype=float))
    if len(numerator) > len(denominator):
        raise ValueError("improper transfer function")
    numerator = np.concatenate([np.zeros(len(denominator) - len(numerator)), numerator]) / denominator[0]
    denominator = denominator / denominator[0]
    response = np.zeros(samples)
    for index in range(samples):
        value = numerator[index] if index < len(numerator) else 0.0
        for tap in range(1, min(index, len(denominator) - 1) + 1):
            value -= denominator[tap] * response[index - tap]
        response[index] = value
    return response
