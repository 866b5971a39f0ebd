"""Confidence interval of a sampled standard deviation."""
import math


def _lower_gamma(a, x):
    """Regularized lower incomplete gamma function P(a, x)."""
    if x <= 0:
        return 0.0
    log_front = a * math.log(x) - x - math.lgamma(a)
    if x < a + 1:
        term = total = 1 / a
        n = a
        for _ in range(10000):
            n += 1
            term *= x / n
            total += term
            if abs(term) < abs(total) * 1e-15:
                return total * math.exp(log_front)
    else:
        # continued fraction of Q(a, x), modified Lentz
        tiny = 1e-300
        b = x + 1 - a
        c = 1 / tiny
        d = 1 / b
        h = d
        for i in range(1, 10000):
            an = -i * (i - a)
            b += 2
            d = an * d + b
            d = tiny if abs(d) < tiny else d
            c = b + an / c
            c = tiny if abs(c) < tiny else c
            d = 1 / d
            step = d * c
            h *= step
            if abs(step - 1) < 1e-15:
                return 1 - math.exp(log_front) * h
    raise ArithmeticError(f"P({a}, {x}) did not converge")


def chi2_cdf(x, dof):
    return _lower_gamma(dof / 2, x / 2)


def chi2_quantile(p, dof):
    if not 0 < p < 1:
        raise ValueError(f"probability {p!r} is not between 0 and 1")
    if isinstance(dof, bool) or not isinstance(dof, int) or dof < 1:
        raise ValueError(f"degrees of freedom must be a positive integer, got {dof!r}")
    low, high = 0.0, dof + 20 * math.sqrt(2 * dof) + 50
    for _ in range(200):
        middle = (low + high) / 2
        if chi2_cdf(middle, dof) < p:
            low = middle
        else:
            high = middle
        if high - low < 1e-12 * high:
            break
    return (low + high) / 2


def sigma_interval(sigma, samples, confidence=0.95):
    """Interval that holds the true sigma with the given confidence, from `samples` draws."""
    if not math.isfinite(sigma) or sigma < 0:
        raise ValueError(f"sigma {sigma!r} must be a finite number, zero or more")
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 2:
        raise ValueError(f"a sampled sigma needs two samples or more, got {samples!r}")
    tail = (1 - confidence) / 2
    dof = samples - 1
    return (
        sigma * math.sqrt(dof / chi2_quantile(1 - tail, dof)),
        sigma * math.sqrt(dof / chi2_quantile(tail, dof)),
    )


def sigmas_agree(first, first_samples, second, second_samples, confidence=0.95):
    """Each sampled sigma lies inside the other's interval."""
    low, high = sigma_interval(first, first_samples, confidence)
    if not low <= second <= high:
        return False
    low, high = sigma_interval(second, second_samples, confidence)
    return low <= first <= high
