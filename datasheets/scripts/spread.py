"""|mean| + 3 sigma of the offset samples at one corner, for CACE."""

import statistics


def postprocess(results, conditions):
    samples = results["vos_mv"]
    return {"vos_3sigma_mv": [abs(statistics.mean(samples)) + 3 * statistics.stdev(samples)]}
