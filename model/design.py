# =============================================================================
# design.py                pump and filter values against the loop rows
# =============================================================================
"""Search of charge-pump currents and filter values over measured corners.

Each candidate scales the measured currents and passives of every corner by
the same factors, so a corner keeps its own spread of Kv, beta, Icp, rscale
and cscale. A candidate passes when the LOCKED bandwidth lies in its window
at every corner and both phase margins hold.
"""

import itertools
from dataclasses import replace

import numpy as np

from . import loop

BANDWIDTH_TT = (3.6e6, 4.4e6)
BANDWIDTH    = (2.0e6, 8.0e6)
MARGIN       = 55.0
TRACK_MARGIN = 45.0


def scaled(params, icp_locked=1.0, r_locked=1.0, icp_track=1.0, r_track=1.0,
           c1=1.0, c2=1.0):
    return replace(params, icp_locked=params.icp_locked * icp_locked,
                   r_locked=params.r_locked * r_locked,
                   icp_track=params.icp_track * icp_track,
                   r_track=params.r_track * r_track,
                   c1=params.c1 * c1, c2=params.c2 * c2)


def evaluate(corners, **factors):
    """Loop figures of every corner (name -> Params) under the factors."""
    rows = {}
    for name, params in corners.items():
        candidate = scaled(params, **factors)
        try:
            bandwidth, margin = loop.crossover(candidate, loop.LOCKED)
            track, track_margin = loop.crossover(candidate, loop.TRACK)
        except ValueError:
            return None
        rows[name] = (bandwidth, margin, track, track_margin)
    return rows


def passes(rows, typical="tt"):
    if rows is None:
        return False
    for name, (bandwidth, margin, _, track_margin) in rows.items():
        low, high = BANDWIDTH_TT if name == typical else BANDWIDTH
        if not low <= bandwidth <= high or margin < MARGIN or track_margin < TRACK_MARGIN:
            return False
    return True


def slack(rows, typical="tt"):
    """Smallest margin to any limit, in decibels of bandwidth or degrees / 10."""
    worst = np.inf
    for name, (bandwidth, margin, _, track_margin) in rows.items():
        low, high = BANDWIDTH_TT if name == typical else BANDWIDTH
        worst = min(worst, 20 * np.log10(bandwidth / low), 20 * np.log10(high / bandwidth),
                    (margin - MARGIN) / 10, (track_margin - TRACK_MARGIN) / 10)
    return worst


def search(corners, grids):
    """Best candidate over the grids (factor name -> values): the passing one
    with the most slack, else the one with the most slack."""
    names = list(grids)
    best = None
    for values in itertools.product(*(grids[n] for n in names)):
        factors = dict(zip(names, values))
        rows = evaluate(corners, **factors)
        if rows is None:
            continue
        score = (passes(rows), slack(rows))
        if best is None or score > best[0]:
            best = (score, factors, rows)
    return best
