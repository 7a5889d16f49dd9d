"""Per-cell histograms of the signed error of our tables against the kit's, from signoff's reference CSV.

A report with no bound: the kit median gate is signoff's reference check.
"""
import csv
import math
from pathlib import Path

import numpy as np

BIN_PERCENT = 5.0
SPAN_PERCENT = 50.0
COLUMNS = ("cell", "arc", "table", "own_ps", "kit_ps")


class HistogramError(RuntimeError):
    pass


TABLE_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def read_errors(path):
    """Signed error in percent of every table entry, by cell: (own - kit) / kit."""
    found = {}
    for cell, _, error in read_entries(path):
        found.setdefault(cell, []).append(error)
    return found


def read_entries(path):
    """(cell, table kind, signed error in percent) of every table entry: (own - kit) / kit."""
    path = Path(path)
    try:
        handle = open(path, newline="")
    except OSError as error:
        raise HistogramError(f"cannot read {path}: {error.strerror}") from None
    found = []
    with handle:
        reader = csv.DictReader(handle)
        missing = [column for column in COLUMNS if column not in (reader.fieldnames or [])]
        if missing:
            raise HistogramError(f"{path} has no column {', '.join(missing)}")
        for number, row in enumerate(reader, start=2):
            if row["table"] not in TABLE_KINDS:
                raise HistogramError(f"{path} line {number}: table {row['table']!r} is none of {', '.join(TABLE_KINDS)}")
            try:
                own, reference = float(row["own_ps"]), float(row["kit_ps"])
            except (TypeError, ValueError):
                raise HistogramError(f"{path} line {number}: garbled figures {row['own_ps']!r}, {row['kit_ps']!r}") \
                    from None
            if reference == 0 or not (math.isfinite(own) and math.isfinite(reference)):
                raise HistogramError(f"{path} line {number}: no error against a kit figure of {reference!r}")
            found.append((row["cell"], row["table"], (own - reference) / abs(reference) * 100))
    if not found:
        raise HistogramError(f"{path} holds no table entry")
    return found


def kit_medians(entries):
    """The kit median, the median of the errors' sizes over every entry as signoff's reference check
    takes it, and by cell and by table kind the median size and the signed median, in percent."""
    if not entries:
        raise HistogramError("no table entry to take a median of")

    def both(errors):
        return {"size": float(np.median(np.abs(errors))), "signed": float(np.median(errors)), "entries": len(errors)}
    by_cell, by_kind = {}, {}
    for cell, kind, error in entries:
        by_cell.setdefault(cell, []).append(error)
        by_kind.setdefault(kind, []).append(error)
    return {"median": both([error for _, _, error in entries])["size"], "entries": len(entries),
            "cells": {cell: both(errors) for cell, errors in by_cell.items()},
            "kinds": {kind: both(by_kind[kind]) for kind in TABLE_KINDS if kind in by_kind}}


def bin_edges():
    count = round(2 * SPAN_PERCENT / BIN_PERCENT)
    return [-SPAN_PERCENT + k * BIN_PERCENT for k in range(count + 1)]


def histogram(errors):
    """Counts below -50%, in each 5% bin from -50% to +50% (each bin holds its lower edge), and above."""
    edges = bin_edges()
    below = sum(error < edges[0] for error in errors)
    above = sum(error >= edges[-1] for error in errors)
    counts = [sum(low <= error < high for error in errors) for low, high in zip(edges, edges[1:])]
    return below, counts, above


def percentiles(errors):
    """Median, 10th and 90th percentile, by linear interpolation between ranks."""
    values = np.array(errors, dtype=float)
    return tuple(float(np.percentile(values, share)) for share in (50, 10, 90))


def report_lines(name, found):
    edges = bin_edges()
    lines = [f"{name}: signed error of our tables against the kit's, (ours - kit) / kit, in {BIN_PERCENT:g}% bins"]
    for cell, errors in found.items():
        below, counts, above = histogram(errors)
        median, low, high = percentiles(errors)
        bins = " ".join(f"{edge:+.0f}:{count}" for edge, count in zip(edges, counts) if count)
        size = float(np.median(np.abs(errors)))
        lines.append(f"  {cell.removeprefix('sky130_fd_sc_hd__')}: {len(errors)} entries, median {median:+.1f}%, "
                     f"10th {low:+.1f}%, 90th {high:+.1f}%, median size {size:.1f}%; below -{SPAN_PERCENT:g}%: "
                     f"{below}; {bins}; above +{SPAN_PERCENT:g}%: {above}")
    return lines


def plot(path, name, found):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    edges = bin_edges()
    figure, axes = plt.subplots(len(found), 1, figsize=(8, 1.8 * len(found)), sharex=True, squeeze=False)
    for axis, (cell, errors) in zip(axes.flat, found.items()):
        axis.hist(np.clip(errors, edges[0] - BIN_PERCENT / 2, edges[-1] + BIN_PERCENT / 2),
                  bins=[edges[0] - BIN_PERCENT, *edges, edges[-1] + BIN_PERCENT])
        axis.axvline(percentiles(errors)[0], color="black", linewidth=1)
        axis.set_ylabel(cell.removeprefix("sky130_fd_sc_hd__"), fontsize=8)
    axes.flat[-1].set_xlabel(f"{name}: (ours - kit) / kit (%), the outer bins hold the tails")
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
