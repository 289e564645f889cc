import numpy as np


# MUTATION RATE

def mutation_rate(diversity, settings):
    """Piecewise-linear rate of thesis eq. 3.10: high when the population has stalled."""
    high, low = settings["mhigh"], settings["mlow"]
    d_low, d_high = settings["dlow"], settings["dhigh"]
    if not d_high > d_low:
        raise ValueError("dhigh must be above dlow")
    # D is infinite when a whole scope of generations has no finite fitness: the
    # spread is then as wide as it gets, so the rate is Mlow as for any D above Dhigh
    if np.isnan(diversity) or diversity < 0:
        raise ValueError(f"diversity {diversity} is not a non-negative number")
    if diversity < d_low:
        return high
    if diversity > d_high:
        return low
    slope = (low - high) / (d_high - d_low)
    return slope * diversity + (d_high * high - d_low * low) / (d_high - d_low)


def diversity(worst_history, best_history, scope):
    """Thesis eq. 3.11 over the last scope generations; the current best is the last entry."""
    if len(worst_history) == 0 or len(worst_history) != len(best_history):
        raise ValueError("diversity needs equal, non-empty fitness histories")
    worst = max(worst_history[-scope:])
    best = min(best_history[-scope:])
    current = best_history[-1]
    if not np.isfinite(worst) or not np.isfinite(best):
        return float("inf")
    if current == 0:
        return float("inf")
    return abs((worst - best) / current)


# SELECTION

def tournament(fitness, count, rng):
    """Random pairs, the lower fitness kept. Returns winners and losers."""
    fitness = np.asarray(fitness)
    first = rng.integers(0, fitness.size, count)
    second = rng.integers(0, fitness.size, count)
    keep_first = fitness[first] <= fitness[second]
    winners = np.where(keep_first, first, second)
    losers = np.where(keep_first, second, first)
    return winners, losers


def weak_strong_pairs(fitness, winners, losers, count, rng):
    """Floating-point operator: weak chromosomes from the losers, each with a strong one."""
    fitness = np.asarray(fitness)
    weak_pool = np.unique(losers)
    weak_pool = weak_pool[np.argsort(fitness[weak_pool], kind="stable")[::-1]]
    weak_pool = weak_pool[: max(1, weak_pool.size // 2)]
    strong_pool = np.unique(winners)
    strong_pool = strong_pool[np.argsort(fitness[strong_pool], kind="stable")]
    strong_pool = strong_pool[: max(1, strong_pool.size // 2)]
    return rng.choice(weak_pool, count), rng.choice(strong_pool, count)


# CROSSOVER AND MUTATION

def uniform_crossover(first, second, rng):
    """Each gene from either parent with probability one half; two children."""
    mask = rng.random(first.shape) < 0.5
    return np.where(mask, first, second), np.where(mask, second, first)


def mutate(population, rate, steps, rng, protect=()):
    mask = rng.random(population.shape) < rate
    if len(protect):
        mask[list(protect)] = False
    fresh = rng.integers(0, steps + 1, population.shape)
    return np.where(mask, fresh, population)
