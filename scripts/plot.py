#!/usr/bin/python3
"""Histograms of each method's error and the Monte Carlo distributions.

usage: /usr/bin/python3 scripts/plot.py OUT_DIR

Reads only the JSON outputs in OUT_DIR (ring.json, chain.json,
sampling.json, beat.json, threshold.json, mc.json, study.json, dies.json)
and writes one PNG per method into OUT_DIR: study_ring.png,
study_sampling.png, study_beat.png, study_threshold.png, study_mc.png,
study_rosc_array.png, study_dies.png.
A missing JSON skips its plot with a note. Needs Debian's matplotlib
(/usr/bin/python3); the PNGs are never committed.
"""
import json
import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def load(out, name):
    path = os.path.join(out, name)
    if not os.path.exists(path):
        print(f"plot.py: {path} absent; run its method (aproscal study) first", file=sys.stderr)
        return None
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
    if ring is None:
        return
    chain = load(out, "chain.json")
    rows = ring["rows"]
    series = [("2a formula", "err_formula"), ("2b gate-corrected", "err_gate_corrected"),
              ("2c fit", "err_fit")]
    fig, axes = plt.subplots(1, 3, figsize=(15, 4.5))
    ax = axes[0]
    for label, key in series:
        ax.hist(pct([r[key] for r in rows]), bins=12, histtype="step", lw=2, label=label)
    bound_lines(ax, 5.0)
    ax.set_xlabel("t_inv error against the reference Liberty (%)")
    ax.set_ylabel("stage counts n")
    ax.set_title(f"ring: error histogram over {len(rows)} n (5 % bound dashed)")
    ax.legend()
    ax = axes[1]
    n = [r["n"] for r in rows]
    for label, key in series:
        ax.plot(n, pct([r[key] for r in rows]), "o-", label=label)
    held = [r["n"] for r in rows if not r["calibration"]]
    for x in held:
        ax.axvline(x, color="0.85", lw=6, zorder=0)
    bound_lines(ax, 5.0, vertical=False)
    ax.set_xlabel("stages n (grey: held out of the 2c fit)")
    ax.set_ylabel("error (%)")
    ax.set_title("ring: error against n")
    ax = axes[2]
    if chain is not None:
        names = ["leakage/stage", "P_dyn (Liberty)", "P_dyn (report_power)"]
        vals = pct([chain["leak_lib_rel_err"], chain["pdyn_lib_rel_err"],
                    chain["pdyn_sta_rel_err"]])
        ax.bar(names, vals, color=["tab:purple", "tab:olive", "tab:cyan"])
        bound_lines(ax, 5.0, vertical=False)
        ax.set_ylabel("error against ngspice (%)")
        ax.set_title(f"chain mode, n = {chain['n']}")
    else:
        ax.set_axis_off()
    save(fig, out, "study_ring.png")


def plot_sampling(out):
    s = load(out, "sampling.json")
    if s is None:
        return
    fig, axes = plt.subplots(1, 2, figsize=(12, 4.5))
    ax = axes[0]
    for c in s["configs"]:
        label = f"{c['cell'].split('__')[-1]} x{c['n_elements']}"
        ns = [r["n_samples"] for r in c["rows"]]
        ax.plot(ns, [r["worst_ratio"] for r in c["rows"]], "o-", label=label + " worst")
        ax.plot(ns, [r["rms_ratio"] for r in c["rows"]], "s--", label=label + " rms")
    ax.axhline(3.0, color="red", ls="--", lw=1, label="3x bound")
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
    bound_lines(ax, 5.0)
    ax.set_xlabel("error against the reference Liberty (%)")
    ax.set_ylabel("count (stages and sampled Trr/Tff)")
    ax.set_title(f"sampling vs reference: worst {100 * s['err_vs_reference']:.2f} %")
    save(fig, out, "study_sampling.png")


def plot_beat(out):
    b = load(out, "beat.json")
    if b is None:
        return
    rows = b["rows"]
    fig, axes = plt.subplots(1, 2, figsize=(13, 4.5))
    ax = axes[0]
    ax.hist(pct([r["rel_err"] for r in rows]), bins=10, color="tab:orange")
    bound_lines(ax, 5.0)
    ax.set_xlabel("DUT delay error against the reference (%)")
    ax.set_ylabel("DUT cells")
    ax.set_title(f"beat: worst {100 * b['worst_rel_err']:.2f} % (5 % bound dashed)")
    ax = axes[1]
    names = [r["dut"].split("lpflow_")[-1] for r in rows]
    vals = pct([r["rel_err"] for r in rows])
    ax.barh(names, vals, color=["tab:red" if abs(v) > 5 else "tab:blue" for v in vals])
    bound_lines(ax, 5.0)
    ax.set_xlabel("error (%)")
    ax.set_title("beat: per DUT")
    save(fig, out, "study_beat.png")


def normal_cdf(x):
    return 0.5 * (1.0 + math.erf(x / math.sqrt(2.0)))


def plot_threshold(out):
    t = load(out, "threshold.json")
    if t is None:
        return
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
    if mc is None:
        return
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


def plot_rosc_array(out):
    study = load(out, "study.json")
    if study is None or not isinstance(study.get("rosc_array"), dict):
        print("plot.py: study.json has no rosc_array (the study's array step, "
              "--steps ...,array, did not run)", file=sys.stderr)
        return
    a = study["rosc_array"]
    s = a["samples"]
    fig, axes = plt.subplots(2, 3, figsize=(16, 8.5))
    ax = axes[0][0]
    for label, key in (("2a", "t_inv_2a_s"), ("2b", "t_inv_2b_s"), ("measured", "t_inv_meas_s")):
        ax.hist([1e12 * x[key] for x in s], bins=20, histtype="step", lw=2, label=label)
    ax.axvline(1e12 * a["nominal"]["t_inv_ref_s"], color="k", ls=":", label="reference (nominal)")
    ax.set_xlabel("t_inv (ps)")
    ax.set_ylabel("structures")
    ax.set_title(f"{len(s)} structures x {a['stages']} stages, {a['section']}: "
                 f"spread {100 * study['delay_spread']:.2f} % (2a)", fontsize=10)
    ax.legend(fontsize=8, loc="upper center")
    ax = axes[0][1]
    ax.hist([1e6 * x["p_dyn_w"] for x in s], bins=20, color="tab:olive")
    ax.set_xlabel("P_dyn = P_tot - P_leak (uW)")
    ax.set_title(f"dynamic power: spread {100 * study['pdyn_spread']:.2f} %")
    ax = axes[0][2]
    ax.hist([1e12 * x["p_leak_w"] for x in s], bins=20, color="tab:purple")
    ax.set_xlabel("P_leak, chain mode (pW)")
    ax.set_title(f"leakage: max/min {study['leak_ratio']:.3f}x")
    ax = axes[1][0]
    ax.hist(pct([x["err_2a"] for x in s]), bins=20, histtype="step", lw=2, label="2a")
    ax.hist(pct([x["err_2b"] for x in s]), bins=20, histtype="step", lw=2, label="2b")
    bound_lines(ax, 5.0)
    ax.set_xlabel("error against the structure's measured t_inv (%)")
    ax.set_ylabel("structures")
    ax.set_title("2a / 2b under mismatch")
    ax.legend(fontsize=8)
    ax = axes[1][1]
    ax.hist([1e12 * x["t_gate_meas_s"] for x in s], bins=20, color="tab:brown")
    ax.axvline(1e12 * a["nominal"]["t_gate_lib_s"], color="k", ls=":", label="Liberty (2b)")
    ax.set_xlabel("enable gate's in-ring delay (ps)")
    ax.set_title("gate delay under mismatch")
    ax.legend(fontsize=8)
    ax = axes[1][2]
    constant = []
    for rail, st in sorted(a["stats"]["p_leak_by_rail_w"].items()):
        if st["sigma"] < 1e-4 * st["mean"]:
            constant.append(rail)  # no mismatch on it (well junctions)
            continue
        v = [x["p_leak_by_rail_w"][rail] for x in s]
        ax.hist([100 * (x / st["mean"] - 1) for x in v], bins=20, histtype="step", lw=2,
                label=f"{rail}: mean {1e12 * st['mean']:.3g} pW, max/min {st['ratio']:.3f}")
    ax.set_xlabel("leakage of each rail, relative to its mean (%)")
    ax.set_title("leakage by rail" + (f" (constant: {', '.join(constant)})" if constant else ""),
                 fontsize=10)
    ax.legend(fontsize=8)
    save(fig, out, "study_rosc_array.png")


def plot_dies(out):
    j = load(out, "dies.json")
    if j is None:
        return
    rows = j["die_rows"]
    fig, axes = plt.subplots(1, 3, figsize=(16, 4.8))
    ax = axes[0]  # the paper's Fig. 6 kind: leakage against delay, per die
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
    ax.set_title(f"delay: spread {100 * j['delay_spread']:.2f} % (paper 78.6 %)", fontsize=10)
    ax.legend(fontsize=8)
    ax = axes[2]
    m = j["method_err_by_die"]["rows"]
    ax.plot([r["die"] for r in m], pct([r["err_2a"] for r in m]), "o", label="2a")
    ax.plot([r["die"] for r in m], pct([r["err_2b"] for r in m]), "s", label="2b")
    bound_lines(ax, 5.0, vertical=False)
    ax.set_xlabel("die")
    ax.set_ylabel("error of the die's mean against its per-arc reference (%)")
    ax.set_title("the methods under process variation", fontsize=10)
    ax.legend(fontsize=8)
    save(fig, out, "study_dies.png")


def main():
    if len(sys.argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    out = sys.argv[1]
    for plot in (plot_ring, plot_sampling, plot_beat, plot_threshold, plot_mc, plot_rosc_array,
                 plot_dies):
        try:
            plot(out)
        except (KeyError, TypeError, ValueError) as e:
            print(f"plot.py: {plot.__name__} could not read its JSON ({e!r}); "
                  "its keys may have changed", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
