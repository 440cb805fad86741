import statistics


def postprocess(results, conditions):
    """Mean minus and plus three sigma of the SNM over the samples, with the sample sigma, as the sign-off takes it."""
    values = results["snm"]
    seeds = conditions["seed"]
    if len(values) != len(seeds):
        raise ValueError(f"{len(values)} values of snm from {len(seeds)} seeds")
    if len(set(values)) == 1:
        raise ValueError("every sample gave the same snm, so nothing shows that mismatch acts")
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    return {"snm_mean_minus_3sigma": [mean - 3 * sigma], "snm_mean_plus_3sigma": [mean + 3 * sigma]}
