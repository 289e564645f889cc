from dataclasses import dataclass, field

import numpy as np

from laveff import kit

from . import genes as gene_table
from . import operators


@dataclass
class Outcome:
    seed: int
    values: np.ndarray
    fitness: float
    norm: float
    generations: int
    stopped: str  # "epsilon" or "cap"
    best_history: list = field(default_factory=list)


def settings(name="ga.toml"):
    config = kit.load_config(name) if isinstance(name, str) else name
    common = dict(config["ga"])
    for key in ("population", "weak_share", "mhigh", "mlow", "dlow", "dhigh", "scope", "runs"):
        if key not in common:
            raise ValueError(f"GA settings: missing {key}")
    if common["population"] < 4 or common["population"] % 2:
        raise ValueError("GA settings: population must be even and at least 4")
    progress = common.get("progress", 0)
    if isinstance(progress, bool) or not isinstance(progress, int) or progress < 0:
        raise ValueError("GA settings: progress must be a count of generations, or 0 for none")
    common["caps"] = dict(config["caps"])
    return common


def evolve(problem, genes, config, seed, cap, stop_norm, block=None):
    """One GA run. problem(values) returns (fitness, norm) per chromosome, lower is fitter.
    block(seed, generation, norm) is called every config["progress"] generations, if both are given."""
    if not isinstance(cap, int) or cap < 1:
        raise ValueError("generation cap must be a positive count")
    rng = np.random.default_rng(seed)
    size = config["population"]
    steps = gene_table.steps(genes)
    population = rng.integers(0, steps + 1, (size, len(genes)))
    pairs = int(config.get("pairs", size))
    weak = int(round(config["weak_share"] * size))

    worst_history, best_history = [], []
    generation = 0
    while True:
        fitness, norm = problem(gene_table.decode(genes, population))
        fitness = np.where(np.isfinite(fitness), fitness, np.inf)
        order = np.argsort(fitness, kind="stable")
        best = order[0]
        finite = fitness[np.isfinite(fitness)]
        worst_history.append(float(finite.max()) if finite.size else float("inf"))
        best_history.append(float(fitness[best]))
        generation += 1
        if block and config.get("progress") and generation % config["progress"] == 0:
            block(seed, generation, float(norm[best]))
        if norm[best] <= stop_norm:
            stopped = "epsilon"
            break
        if generation >= cap:
            stopped = "cap"
            break

        # selection
        winners, losers = operators.tournament(fitness, pairs, rng)
        children = [population[best][None, :]]

        # weak crossed with strong
        if weak:
            weak_index, strong_index = operators.weak_strong_pairs(fitness, winners, losers, weak, rng)
            child, _ = operators.uniform_crossover(population[weak_index], population[strong_index], rng)
            children.append(child)

        # uniform crossover of winners
        needed = size - sum(len(block) for block in children)
        first, second = rng.choice(winners, needed), rng.choice(winners, needed)
        child, _ = operators.uniform_crossover(population[first], population[second], rng)
        children.append(child)
        population = np.concatenate(children)

        # mutation, elite kept
        diversity = operators.diversity(worst_history, best_history, config["scope"])
        rate = operators.mutation_rate(diversity, config)
        population = operators.mutate(population, rate, steps, rng, protect=(0,))

    values = gene_table.decode(genes, population[best])
    return Outcome(seed, values, float(fitness[best]), float(norm[best]), generation, stopped,
                   best_history)


def best_of(problem, genes, config, seeds, cap, stop_norm, progress=None, block=None):
    """Runs with fixed seeds; the lowest error norm is kept, then the lowest fitness."""
    outcomes = []
    for seed in seeds:
        outcome = evolve(problem, genes, config, seed, cap, stop_norm, block)
        outcomes.append(outcome)
        if progress:
            progress(outcome)
    best = min(outcomes, key=lambda item: (item.norm, item.fitness))
    return best, outcomes
