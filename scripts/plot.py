#!/usr/bin/python3
"""Histograms of each method's error and the Monte Carlo distributions.

usage: /usr/bin/python3 scripts/plot.py OUT_DIR

Reads only the JSON outputs in OUT_DIR (ring.json, chain.json,
sampling.json, beat.json, threshold.json, mc.json, dies.json) and the
bounds it draws from scripts/bounds.txt (the gate's one source of bounds),
and writes one PNG per plot into OUT_DIR: study_ring.png,
study_sampling.png, study_beat.png, study_threshold.png, study_mc.png,
study_dies.png, study_structures.png. Every plot is required: one that
cannot be drawn (an absent JSON, a key it lacks) is an error, the others
are still drawn, and the run exits 1. Needs Debian's matplotlib
(/usr/bin/python3); the PNGs are never committed.
"""
import json
import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import check_bounds  # noqa: E402  (the bounds file's one reader)


class PlotError(Exception):
    """A plot that cannot be drawn: what, where and what to do."""


def bound_row(bid):
    """bounds.txt's row of id `bid`."""
    path = os.path.join(check_bounds.HERE, "bounds.txt")
    for b in check_bounds.read_bounds(path):
        if b.id == bid:
            return b
    raise PlotError(f"{path} has no bound {bid}; plot.py draws it as a dashed line")


def bound_pct(bid):
    """The <= bound of bounds.txt's id `bid`, in percent."""
    b = bound_row(bid)
    if b.op != "<=":
        raise PlotError(f"bounds.txt: {bid} has op {b.op}, not <=; plot.py draws <= bounds")
    return 100.0 * float(b.bound)


def upper_of(bid):
    """The upper end of bounds.txt's "in" bound `bid`."""
    b = bound_row(bid)
    if b.op != "in":
        raise PlotError(f"bounds.txt: {bid} has op {b.op}, not in; plot.py draws its upper end")
    return b.interval()[1]


def load(out, name):
    path = os.path.join(out, name)
    if not os.path.exists(path):
        raise PlotError(f"{path} is absent; run its method (aproscal study --out {out}) first")
    with open(path) as f:
        return json.load(f)


def pct(values):
    return [100.0 * v for v in values]


def bound_lines(ax, bound_pct, vertical=True):
    for b in (-bound_pct, bound_pct):
        (ax.axvline if vertical else ax.axhline)(b, color="red", ls="--", lw=1)


def save(fig, out, name):
    path = os.path.join(out, name)
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)
    print(f"plot.py: wrote {path}")


def plot_ring(out):
    ring = load(out, "ring.json")
    chain = load(out, "chain.json")
    ring_bound = bound_pct("ring.worst_err_gate_corrected_heldout")
    rows = ring["rows"]
    series = [("2a formula", "err_formula"), ("2b gate-corrected", "err_gate_corrected"),
              ("2c fit", "err_fit")]
    fig, axes = plt.subplots(1, 3, figsize=(15, 4.5))
    ax = axes[0]
    for label, key in series:
        ax.hist(pct([r[key] for r in rows]), bins=12, histtype="step", lw=2, label=label)
    bound_lines(ax, ring_bound)
    ax.set_xlabel("t_inv error against the reference Liberty (%)")
    ax.set_ylabel("stage counts n")
    ax.set_title(f"ring: error histogram over {len(rows)} n ({ring_bound:g} % bound dashed)")
    ax.legend()
    ax = axes[1]
    n = [r["n"] for r in rows]
    for label, key in series:
        ax.plot(n, pct([r[key] for r in rows]), "o-", label=label)
    held = [r["n"] for r in rows if not r["calibration"]]
    for x in held:
        ax.axvline(x, color="0.85", lw=6, zorder=0)
    bound_lines(ax, ring_bound, vertical=False)
    ax.set_xlabel("stages n (grey: held out of the 2c fit)")
    ax.set_ylabel("error (%)")
    ax.set_title("ring: error against n")
    ax = axes[2]
    names = ["leakage/stage", "P_dyn (Liberty)", "P_dyn (report_power)"]
    vals = pct([chain["leak_lib_rel_err"], chain["pdyn_lib_rel_err"], chain["pdyn_sta_rel_err"]])
    ax.bar(names, vals, color=["tab:purple", "tab:olive", "tab:cyan"])
    bound_lines(ax, bound_pct("chain.leak_lib_rel_err"), vertical=False)
    ax.set_ylabel("error against ngspice (%)")
    ax.set_title(f"chain mode, n = {chain['n']}")
    save(fig, out, "study_ring.png")


def plot_sampling(out):
    s = load(out, "sampling.json")
    fig, axes = plt.subplots(1, 2, figsize=(12, 4.5))
    ax = axes[0]
    for c in s["configs"]:
        label = f"{c['cell'].split('__')[-1]} x{c['n_elements']}"
        ns = [r["n_samples"] for r in c["rows"]]
        ax.plot(ns, [r["worst_ratio"] for r in c["rows"]], "o-", label=label + " worst")
        ax.plot(ns, [r["rms_ratio"] for r in c["rows"]], "s--", label=label + " rms")
    top = upper_of("sampling.worst_rms_ratio")
    ax.axhline(top, color="red", ls="--", lw=1, label=f"{top:g}x bound (on the rms)")
    ax.set_xscale("log")
    ax.set_xlabel("samples N_s")
    ax.set_ylabel("|error| / predicted rms sqrt(T Trr / N_s)")
    ax.set_title(f"sampling: error law over {s['repeats']} repeats per N_s")
    ax.legend(fontsize=8)
    ax = axes[1]
    errs = []
    for c in s["configs"]:
        for st in c["reference"]["stages"]:
            errs.append((st["spice_rise_s"] - st["sta_rise_s"]) / st["sta_rise_s"])
            errs.append((st["spice_fall_s"] - st["sta_fall_s"]) / st["sta_fall_s"])
        errs += [c["reference"]["err_sampled_trr"], c["reference"]["err_sampled_tff"]]
    ax.hist(pct(errs), bins=12, color="tab:green")
    bound_lines(ax, bound_pct("sampling.err_vs_reference"))
    ax.set_xlabel("error against the reference Liberty (%)")
    ax.set_ylabel("count (stages and sampled Trr/Tff)")
    ax.set_title(f"sampling vs reference: worst {100 * s['err_vs_reference']:.2f} %")
    save(fig, out, "study_sampling.png")


def plot_beat(out):
    b = load(out, "beat.json")
    limit = bound_pct("beat.worst_rel_err")
    rows = b["rows"]
    fig, axes = plt.subplots(1, 2, figsize=(13, 4.5))
    ax = axes[0]
    ax.hist(pct([r["rel_err"] for r in rows]), bins=10, color="tab:orange")
    bound_lines(ax, limit)
    ax.set_xlabel("DUT delay error against the reference (%)")
    ax.set_ylabel("DUT cells")
    ax.set_title(f"beat: worst {100 * b['worst_rel_err']:.2f} % ({limit:g} % bound dashed)")
    ax = axes[1]
    names = [r["dut"].split("lpflow_")[-1] for r in rows]
    vals = pct([r["rel_err"] for r in rows])
    ax.barh(names, vals, color=["tab:red" if abs(v) > limit else "tab:blue" for v in vals])
    bound_lines(ax, limit)
    ax.set_xlabel("error (%)")
    ax.set_title("beat: per DUT")
    save(fig, out, "study_beat.png")


def normal_cdf(x):
    return 0.5 * (1.0 + math.erf(x / math.sqrt(2.0)))


def plot_threshold(out):
    t = load(out, "threshold.json")
    fig, axes = plt.subplots(1, 2, figsize=(12, 4.5))
    ax = axes[0]
    m = t["chains"]
    for e in t.get("edges", []):
        pts = sorted(e["points"], key=lambda p: p["period_s"])
        xs = [1e9 * p["period_s"] for p in pts]
        ax.plot(xs, [p["count"] for p in pts], "o", label=f"{e['edge']} launch: count")
        if xs and e["sigma_fit_s"] > 0:
            lo, hi = min(xs), max(xs)
            grid = [lo + (hi - lo) * k / 200 for k in range(201)]
            mu, sg = 1e9 * e["mu_fit_s"], 1e9 * e["sigma_fit_s"]
            ax.plot(grid, [m * normal_cdf((g - mu) / sg) for g in grid], "-",
                    label=f"{e['edge']}: fitted CDF")
    ax.set_xlabel("clock period P (ns)")
    ax.set_ylabel(f"flops that caught the edge (of {m})")
    ax.set_title(f"threshold: {m} chains x {t['stages']} stages")
    ax.legend(fontsize=8)
    ax = axes[1]
    lo, hi, fit = 1e12 * t["ci_low_s"], 1e12 * t["ci_high_s"], 1e12 * t["sigma_fit_s"]
    ax.errorbar([0], [fit], yerr=[[fit - lo], [hi - fit]], fmt="o", capsize=8,
                label=f"fit, {100 * t.get('confidence', 0.95):.0f} % chi-square interval")
    ax.plot([1], [1e12 * t["sigma_mc_s"]], "s", label="Monte Carlo (LVF) prediction")
    ax.plot([2], [1e12 * t["sigma_true_s"]], "^", label="chains' own delays")
    ax.set_xticks([0, 1, 2], ["fit", "MC", "true"])
    ax.set_ylabel("sigma of the chain delay (ps)")
    ax.set_title(f"threshold sigma, {t.get('edge', 'rise')} launch: "
                 + ("agrees" if t["agrees"] else "DOES NOT agree"))
    ax.legend(fontsize=8)
    save(fig, out, "study_threshold.png")


def plot_mc(out):
    mc = load(out, "mc.json")
    arcs = [a for a in mc["arcs"] if "sigma_over_mean_median" in a]
    fig, axes = plt.subplots(1, 3, figsize=(16, 4.5))
    ax = axes[0]
    for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        v = pct([a["sigma_over_mean_median"] for a in arcs if a["table"] == table])
        if v:
            ax.hist(v, bins=12, histtype="step", lw=2, label=table)
    ax.set_xlabel("sigma / mean, median over the grid (%)")
    ax.set_ylabel("arc tables")
    ax.set_title(f"Monte Carlo: {mc['samples']} samples, {len(arcs)} arc tables")
    ax.legend(fontsize=8)
    ax = axes[1]
    ax.hist(pct([a["mean_shift_rel_median"] for a in arcs]), bins=15, color="tab:gray")
    ax.set_xlabel("mean shift against the nominal run, median over the grid (%)")
    ax.set_ylabel("arc tables")
    ax.set_title("Monte Carlo: mean shift")
    ax = axes[2]
    rows = mc["playback"]["rows"]
    for k, r in enumerate(rows):
        t = r["table_sigma_s"]
        ax.plot([r["ci_low_s"] / t, r["ci_high_s"] / t], [k, k], "-", color="0.5", lw=4)
        ax.plot(r["playback_sigma_s"] / t, k, "o", color="tab:blue" if r["within"] else "tab:red")
    ax.axvline(1.0, color="k", lw=0.8)
    ax.set_yticks(range(len(rows)),
                  [f"{r['cell'].split('lpflow_')[-1]} {r['arc']} {r['table']}" for r in rows],
                  fontsize=7)
    ax.set_xlabel("playback sigma / table sigma (bar: chi-square interval)")
    ax.set_title("LVF playback: " + ("all inside" if mc["playback_within_ci"] else "NOT all inside"))
    save(fig, out, "study_mc.png")


def plot_structures(out):
    """Every Rosc/Inv structure of every die (dies.json): t_inv by 2a, 2b
    and measured, P_dyn, P_leak, 2b's error against the structure's own
    stage delay, and the leakage of each rail."""
    j = load(out, "dies.json")
    s = [x for d in j["die_rows"] for x in d["structures"]]
    fig, axes = plt.subplots(2, 3, figsize=(16, 8.5))
    ax = axes[0][0]
    for label, key in (("2a", "t_inv_2a_s"), ("2b", "t_inv_2b_s"), ("measured", "t_inv_meas_s")):
        ax.hist([1e12 * x[key] for x in s], bins=25, histtype="step", lw=2, label=label)
    ax.axvline(1e12 * j["nominal"]["t_inv_ref_s"], color="k", ls=":", label="reference (nominal)")
    ax.set_xlabel("t_inv (ps)")
    ax.set_ylabel("structures")
    ax.set_title(f"{j['dies']} dies x {j['structures']} structures x {j['stages']} stages: "
                 f"spread {100 * j['delay_spread']:.2f} % (2a)", fontsize=10)
    ax.legend(fontsize=8, loc="upper right")
    ax = axes[0][1]
    ax.hist([1e6 * x["p_dyn_w"] for x in s], bins=25, color="tab:olive")
    ax.set_xlabel("P_dyn = P_tot - P_leak (uW)")
    ax.set_title(f"dynamic power: spread {100 * j['pdyn_spread']:.2f} %")
    ax = axes[0][2]
    ax.hist([1e12 * x["p_leak_w"] for x in s], bins=25, color="tab:purple")
    ax.set_xlabel("P_leak, chain mode (pW)")
    ax.set_title(f"leakage: max/min {j['leak_ratio']:.3f}x")
    ax = axes[1][0]
    ax.hist(pct([x["err_2b_vs_meas"] for x in s]), bins=25, color="tab:orange")
    bound_lines(ax, bound_pct("dies.worst_err_2b_vs_meas"))
    ax.set_xlabel("2b error against the structure's measured t_inv (%)")
    ax.set_ylabel("structures")
    ax.set_title(f"2b under process and mismatch: worst {100 * j['worst_err_2b_vs_meas']:.2f} %")
    ax = axes[1][1]
    ax.hist([1e12 * x["p_leak_inv_w"] for x in s], bins=25, color="tab:brown")
    ax.set_xlabel("P_leak of the inverters' rails (pW)")
    ax.set_title(f"inverters' leakage: max/min {j['leak_ratio_inv']:.3f}x")
    ax = axes[1][2]
    rails = sorted(j["leak_by_rail"].items())
    ax.bar([r for r, _ in rails], [st["ratio"] for _, st in rails], color="tab:gray")
    for k, (_, st) in enumerate(rails):
        ax.text(k, st["ratio"], f"{1e12 * st['mean_w']:.3g} pW", ha="center", va="bottom",
                fontsize=8)
    ax.set_ylabel("max / min over the structures")
    ax.set_title("leakage by rail (label: mean)", fontsize=10)
    save(fig, out, "study_structures.png")


def plot_dies(out):
    j = load(out, "dies.json")
    rows = j["die_rows"]
    fig, axes = plt.subplots(1, 3, figsize=(16, 4.8))
    ax = axes[0]  # the kind of «Research on a Measurement Circuit», section 4, Fig. 6(a)
    for d in rows:
        s = d["structures"]
        ax.scatter([1e12 * x["t_inv_2a_s"] for x in s], [1e12 * x["p_leak_w"] for x in s], s=10,
                   label=f"die {d['die']}" if len(rows) <= 12 else None)
    for c in j["corners"]:
        ax.axvline(1e12 * c["t_inv_2a_s"], color="k", ls=":", lw=1)
        ax.text(1e12 * c["t_inv_2a_s"], ax.get_ylim()[1], c["name"], fontsize=8, va="top")
    ax.set_xlabel("t_inv by 2a (ps)")
    ax.set_ylabel("P_leak, chain mode (pW)")
    ax.set_title(f"{j['dies']} dies x {j['structures']} structures: leakage against delay",
                 fontsize=10)
    if len(rows) <= 12:
        ax.legend(fontsize=7, ncol=2)
    ax = axes[1]
    allv = [1e12 * x["t_inv_2a_s"] for d in rows for x in d["structures"]]
    ax.hist(allv, bins=30, color="tab:blue", alpha=0.6, label="structures")
    ax.hist([1e12 * d["t_inv_2a_s"] for d in rows], bins=15, histtype="step", lw=2,
            color="k", label="die means")
    ax.set_xlabel("t_inv by 2a (ps)")
    ax.set_title(f"delay: spread {100 * j['delay_spread']:.2f} % (the paper's section 4: "
                 "78.6 %)", fontsize=10)
    ax.legend(fontsize=8)
    ax = axes[2]
    m = j["method_err_by_die"]["rows"]
    ax.plot([r["die"] for r in m], pct([r["err_2a"] for r in m]), "o", label="2a")
    ax.plot([r["die"] for r in m], pct([r["err_2b"] for r in m]), "s", label="2b")
    bound_lines(ax, bound_pct("dies.method_err_2b_worst"), vertical=False)
    ax.set_xlabel("die")
    ax.set_ylabel("error of the die's mean against its per-arc reference (%)")
    ax.set_title("the methods under process variation", fontsize=10)
    ax.legend(fontsize=8)
    save(fig, out, "study_dies.png")


PLOTS = (plot_ring, plot_sampling, plot_beat, plot_threshold, plot_mc, plot_dies,
         plot_structures)


def main():
    if len(sys.argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    out = sys.argv[1]
    failed = []
    for plot in PLOTS:
        try:
            plot(out)
        except PlotError as e:
            failed.append(f"{plot.__name__}: {e}")
        except (KeyError, TypeError, ValueError, IndexError) as e:
            failed.append(f"{plot.__name__}: its JSON lacks what it draws ({e!r}); the "
                          "method's JSON keys changed: update scripts/plot.py with them")
    for f in failed:
        print(f"plot.py: error: {f}", file=sys.stderr)
    if failed:
        print(f"plot.py: {len(failed)} of {len(PLOTS)} plots not drawn", file=sys.stderr)
        return 1
    print(f"plot.py: drew all {len(PLOTS)} plots into {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
