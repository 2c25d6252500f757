# Spread of a Monte Carlo figure over CACE's collated seeds

import statistics

SPREADS = {"ratio_pct": "ratio_sigma_pct", "offset_mv": "offset_sigma_mv"}


def postprocess(results, conditions):
    spreads = {}
    for name, sigma in SPREADS.items():
        if name not in results:
            continue
        values = results[name]
        if len(values) < 2:
            raise ValueError(f"a spread of {name} needs two values or more, not {len(values)}")
        spreads[sigma] = [statistics.stdev(values)]
    if not spreads:
        raise ValueError(f"none of {', '.join(SPREADS)} is among the results")
    return spreads
