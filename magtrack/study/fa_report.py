"""FA topology study report."""
from __future__ import annotations

import math
import statistics

from magtrack.study.fa_topology import M_MAX, SETTLE_NS, StudyError, qualifies, walk, worst

GUARD_SIGMAS = 3
SLEW_PAIRS = ((20, 80), (30, 70), (40, 60))
SLEW_MARGIN_PCT = 5
SWAP_RATIO = 1.35


# ---------------------------------------------------------------- selection

def chain_rows(result: dict, m: int, settle: float) -> list[dict]:
    rows = [r for r in result["rows"] if r["m"] == m and r["settle_ns"] == settle]
    if not rows:
        raise StudyError(f"{result['candidate']} at {result['corner']}: no sample for m = {m} at {settle} ns")
    return rows


def walk_rows(result: dict, settle: float) -> list[dict]:
    return [r for r in result["rows"] if r["m"] == 0 and r["settle_ns"] == settle]


def largest_m(by_corner: dict, settle: float, floors: dict) -> int:
    """The largest m such that every chain up to m holds its floor at every corner (0 if m = 1 fails)."""
    best = 0
    for m in range(1, M_MAX + 1):
        if all(qualifies(chain_rows(result, m, settle), floors[corner])
               for corner, result in by_corner.items()):
            best = m
        else:
            break
    return best


def sigma_by_settle(samples: list[dict]) -> dict:
    """Per settling time: the largest sigma of any one margin over the samples, and each sample's worst.

    The guard band takes the largest sigma of any margin, not the sigma of each sample's worst margin:
    a worst margin that sits on a rail has no spread, while a level still moving has the most.
    """
    if len(samples) < 2:
        raise StudyError("fewer than two mismatch samples")
    out = {}
    for settle in SETTLE_NS:
        by_figure, worsts = {}, []
        for sample in samples:
            rows = [r for r in sample["rows"] if r["settle_ns"] == settle]
            worsts.append(worst(rows)["margin_mv"])
            for r in rows:
                by_figure.setdefault(r["figure"], []).append(r)
        spread = []
        for figure, rows in by_figure.items():
            if len(rows) != len(samples):
                raise StudyError(f"{figure}: in {len(rows)} of {len(samples)} samples")
            spread.append((statistics.stdev(r["margin_mv"] for r in rows), rows[0]))
        sigma, where = max(spread, key=lambda pair: pair[0])
        out[settle] = {"sigma_mv": sigma, "where": where, "mean_mv": statistics.mean(worsts),
                       "least_mv": min(worsts), "count": len(worsts)}
    return out


def choose(nominal: dict, typical: str, slow: str) -> tuple[str, float]:
    """The candidate that holds every chain to m = 6 at the least settling time, nominal margins >= 0.

    Ties go to fewer transistors, then to less energy per transition at the typical corner.
    """
    ranked = []
    for name, by_corner in nominal.items():
        floors = {typical: 0.0, slow: 0.0}
        for settle in SETTLE_NS:
            if largest_m(by_corner, settle, floors) == M_MAX:
                result = by_corner[typical]
                ranked.append((settle, result["transistors"], result["walk"]["energy_fj_mean"], name))
                break
    if not ranked:
        raise StudyError("no candidate holds every chain to m = 6 at any settling time")
    settle, _, _, name = min(ranked)
    return name, settle


def settling_time(by_corner: dict, sigma: dict, typical: str, slow: str) -> float | None:
    """Least settling time at which the chosen cell holds m = 6 with its guard band and every sample."""
    for settle in SETTLE_NS:
        band = GUARD_SIGMAS * sigma[settle]["sigma_mv"]
        if sigma[settle]["least_mv"] < 0:
            continue
        if largest_m(by_corner, settle, {typical: 0.0, slow: band}) == M_MAX:
            return settle
    return None


# ---------------------------------------------------------------- levels

def linear_bound(points: dict, side: str) -> str:
    """An expression a * vdd + b through per-corner (vdd, volts), rounded to the strict side at both.

    side "below": the expression is at or below every point; "above": at or above.
    """
    (v1, y1), (v2, y2) = sorted(points.values())
    if v1 == v2:
        raise StudyError("two corners at one vdd give no slope")
    slope = round((y2 - y1) / (v2 - v1), 3)
    offsets = [y - slope * v for v, y in points.values()]
    if side == "below":
        offset = math.floor(min(offsets) * 1000 + 1e-9) / 1000
    elif side == "above":
        offset = math.ceil(max(offsets) * 1000 - 1e-9) / 1000
    else:
        raise ValueError(side)
    sign = "+" if offset >= 0 else "-"
    return f"{slope:.3f} * vdd {sign} {abs(offset):.3f}"


def evaluate(expression: str, vdd: float) -> float:
    slope, rest = expression.split(" * vdd ")
    sign, offset = rest.split()
    return float(slope) * vdd + (1 if sign == "+" else -1) * float(offset)


def swing(rows: list[dict], ports=("SUM", "COUT")) -> dict:
    zeros = [r["volts"] for r in rows if r["port"] in ports and not r["expected"]]
    ones = [r["volts"] for r in rows if r["port"] in ports and r["expected"]]
    if not zeros or not ones:
        raise StudyError("no 0 or no 1 sampled")
    return {"highest_0": max(zeros), "lowest_1": min(ones)}


def partial_swing(rows: list[dict]) -> dict:
    """Highest 0 and lowest 1, None where the rows hold no such value."""
    zeros = [r["volts"] for r in rows if not r["expected"]]
    ones = [r["volts"] for r in rows if r["expected"]]
    return {"highest_0": max(zeros) if zeros else None, "lowest_1": min(ones) if ones else None}


def _volts(value) -> str:
    return "-" if value is None else f"{value:.3f}"


def slew_thresholds(floors: dict) -> tuple[int, int]:
    """The widest of 20/80, 30/70, 40/60 % that every output crosses with 5 % to spare at every corner."""
    high0 = max(f["highest_0"] / f["vdd"] for f in floors.values()) * 100
    low1 = min(f["lowest_1"] / f["vdd"] for f in floors.values()) * 100
    for lower, upper in SLEW_PAIRS:
        if lower >= high0 + SLEW_MARGIN_PCT and upper <= low1 - SLEW_MARGIN_PCT:
            return lower, upper
    raise StudyError(f"outputs swing only {high0:.0f} to {low1:.0f} % of vdd: no slew thresholds fit")


# ---------------------------------------------------------------- analysis

def analyse(nominal: dict, samples: list[dict], thresholds: dict, corners: list[dict]) -> dict:
    typical = next(c["name"] for c in corners if c["process"] == "tt")
    slow = next(c["name"] for c in corners if c["process"] == "ss")
    vdd = {c["name"]: c["vdd"] for c in corners}
    chosen, nominal_settle = choose(nominal, typical, slow)
    sigma = sigma_by_settle(samples)
    settle = settling_time(nominal[chosen], sigma, typical, slow)
    if settle is None:
        raise StudyError(f"{chosen}: no settling time holds m = {M_MAX} with the guard band")
    band = GUARD_SIGMAS * sigma[settle]["sigma_mv"]
    floors = {typical: 0.0, slow: band}

    # Judge every candidate at the stated settling time.
    table = {}
    for name, by_corner in nominal.items():
        row = {"transistors": by_corner[typical]["transistors"], "corners": {}}
        row["largest_m"] = largest_m(by_corner, settle, floors)
        for corner, result in by_corner.items():
            per_m = {m: worst(chain_rows(result, m, settle)) for m in range(1, M_MAX + 1)}
            by_settle = {s: worst([r for m in range(1, M_MAX + 1) for r in chain_rows(result, m, s)])
                         for s in SETTLE_NS}
            row["corners"][corner] = {
                "per_m": per_m, "by_settle": by_settle,
                "largest_m_alone": largest_m({corner: result}, settle, {corner: floors[corner]}),
                "walk_worst": worst(walk_rows(result, settle)),
                "walk_swing": swing(walk_rows(result, settle)),
                "walk": result["walk"], "chain_delays": result["chain_delays"],
                "seconds": result["seconds"]}
        table[name] = row

    # Take the chosen cell's floors, CIN at stage m and levels.
    m_slow = table[chosen]["largest_m"]
    floor = {}
    cin = {}
    for corner, result in nominal[chosen].items():
        rows = [r for m in range(1, M_MAX + 1) for r in chain_rows(result, m, settle)]
        floor[corner] = dict(swing(rows), vdd=vdd[corner])
        stage_m = [r for r in chain_rows(result, max(m_slow, 1), settle) if r["stage"] == max(m_slow, 1)]
        cin[corner] = dict(swing(stage_m, ports=("CIN",)), vdd=vdd[corner])
    settled = {}
    for corner, result in nominal[chosen].items():
        rows = [r for m in range(1, M_MAX + 1) for r in chain_rows(result, m, SETTLE_NS[-1])]
        settled[corner] = dict(swing(rows), vdd=vdd[corner])
    levels = {
        "output_0": linear_bound({c: (vdd[c], thresholds[c]["worst"]["vil"]) for c in vdd}, "below"),
        "output_1": linear_bound({c: (vdd[c], thresholds[c]["worst"]["vih"]) for c in vdd}, "above"),
        "cin_0": linear_bound({c: (vdd[c], cin[c]["highest_0"]) for c in vdd}, "above"),
        "cin_1": linear_bound({c: (vdd[c], cin[c]["lowest_1"]) for c in vdd}, "below"),
    }
    stages = {}
    for corner, result in nominal[chosen].items():
        rows = chain_rows(result, M_MAX, settle)
        stages[corner] = {k: {p: partial_swing([r for r in rows if r["stage"] == k and r["port"] == p])
                              for p in ("CIN", "SUM", "COUT")} for k in range(1, M_MAX + 1)}
    caps = {c: table[chosen]["corners"][c]["walk"] for c in vdd}
    ratio = max(caps[c]["cap_a_ff"] / caps[c]["cap_cin_ff"] for c in vdd)
    return {"chosen": chosen, "nominal_settle_ns": nominal_settle, "settle_ns": settle, "sigma": sigma,
            "guard_band_mv": band, "table": table, "floor": floor, "cin_stage_m": cin, "m_slow": m_slow,
            "levels": levels, "slew": slew_thresholds(settled), "settled": settled, "stages": stages, "cap_ratio": ratio,
            "swap_is_miss": max(ratio, 1 / ratio) <= SWAP_RATIO, "typical": typical, "slow": slow,
            "thresholds": thresholds, "samples": len(samples)}


# ---------------------------------------------------------------- text

def _where(row: dict) -> str:
    if row["m"] == 0:
        states = walk()
        j = int(row["experiment"][4:])
        return f"single adder, ABC {''.join(map(str, states[j]))} to {''.join(map(str, states[j + 1]))}, {row['port']}"
    return (f"m = {row['m']}, {row['experiment']} edge {row['edge']}, stage {row['stage']} {row['port']} "
            f"= {row['expected']} at {row['volts']:.3f} V")


def _ps(value) -> str:
    return "no 50 % crossing" if value is None else f"{value * 1e12:.0f}"


def report(analysis: dict, command: str, commit: str, descriptions: dict) -> str:
    a = analysis
    tt, ss = a["typical"], a["slow"]
    corners = (tt, ss)
    out = ["# FA_GDI_1 topology study", "",
           f"Written by `{command}` (magtrack/study/fa_topology.py, report by magtrack/study/fa_report.py). "
           f"Every figure below comes from one run of the study at commit {commit}: ngspice with the kit's "
           "combined models, one thread a run, schematics from circuits/ (no layout, no parasitics).", ""]

    # Design choice first.
    chosen = a["chosen"]
    out += ["## The choice", "",
            f"You get **{chosen}** as FA_GDI_1 ({a['table'][chosen]['transistors']} transistors): "
            f"{descriptions[chosen]}.", "",
            f"It is the candidate that holds every chain from m = 1 to {M_MAX} at both corners at the least "
            f"settling time ({a['nominal_settle_ns']:g} ns on nominal margins), with ties going to fewer "
            "transistors. Its stated settling time, with the guard band at ss and every mismatch sample "
            f"at tt at or above 0 mV, is **{a['settle_ns']:g} ns** after the last input's 50 % crossing: "
            "FA_GDI_1's step in signoff's logic check and the ceiling of its Liberty delays. The grid of "
            f"settling times tried is {', '.join(f'{s:g}' for s in SETTLE_NS)} ns.", ""]
    if a["m_slow"] < M_MAX:
        out += [f"No candidate holds m above {a['m_slow']} with the guard band at ss: the block may use "
                f"no larger m.", ""]
    out += [f"The largest m that qualifies at ss with the guard band: **{a['m_slow']}**.", ""]

    # Receivers.
    out += ["## Receivers' thresholds", "",
            "SUM and COUT may be received only by FA_GDI_1's CIN, INV_1 and INV_2. VIL and VIH are the "
            "unity-gain points of each inverter's DC transfer curve, unloaded (magtrack/study/thresholds.py); "
            "the limits are the lowest VIL and the highest VIH.", "",
            "| corner | cell | VIL V | VM V | VIH V |", "|---|---|---|---|---|"]
    for c in corners:
        for cell, t in a["thresholds"][c]["cells"].items():
            out.append(f"| {c} | {cell} | {t['vil']:.3f} | {t['vm']:.3f} | {t['vih']:.3f} |")
    out.append("")

    # Method.
    out += ["## What was run", "",
            "- One adder through every input vector and every single-input change (an Euler walk of 24 "
            "changes), A and B through INV_1, CIN through INV_2.",
            f"- Chains of m = 1 to {M_MAX} stages, each stage's CIN the previous stage's COUT, the first CIN "
            "from an INV_2, A and B through INV_1: every stage propagating with the first CIN toggling, and "
            "for each stage in turn a generate and a kill there with the others propagating.",
            "- Rated load on every SUM and COUT, the largest that FA_GDI_1's Liberty will rate: one INV_2 "
            "input, one FA_GDI_1 CIN (the next stage's, or a stage held in propagate whose own outputs carry "
            "an INV_2 input and 2 fF), and 2 fF of wire.",
            "- Each output sampled at each settling time after the switching input's 50 % crossing; a "
            "margin is VIL less a 0 or a 1 less VIH, in mV.",
            f"- Mismatch: {a['samples']} samples of {chosen} at {tt} (seeds 1 to {a['samples']}, the "
            "kit's tt_mm models), on the chain of m = 6 with all its experiments.", ""]

    # Candidates.
    out += ["## Candidates", "", "| candidate | transistors | what it is |", "|---|---|---|"]
    for name, row in a["table"].items():
        out.append(f"| {name} | {row['transistors']} | {descriptions[name]} |")
    out += ["", "No candidate keeps CIN off every gate: SUM is CIN or its complement, and with CIN as "
            "data on both sides the complement must come in as a port, which the port list (A B CIN SUM "
            "COUT) does not carry. The nearest puts CIN on one inverter's gates only, as any receiver of "
            "a carry does. Each CDL in circuits/fa_candidates/ states its structure.", ""]

    out += [f"### Worst margin per m at {a['settle_ns']:g} ns (mV)", "",
            "| candidate | corner | " + " | ".join(f"m = {m}" for m in range(1, M_MAX + 1))
            + " | largest m | worst place |",
            "|---|---|" + "---|" * M_MAX + "---|---|"]
    for name, row in a["table"].items():
        for c in corners:
            info = row["corners"][c]
            cells = " | ".join(f"{info['per_m'][m]['margin_mv']:.0f}" for m in range(1, M_MAX + 1))
            least = worst([info["per_m"][m] for m in range(1, M_MAX + 1)])
            out.append(f"| {name} | {c} | {cells} | {info['largest_m_alone']} | {_where(least)} |")
    out += ["", f"Largest m is judged at each corner alone: at or above 0 mV at {tt}, at or above the "
            f"guard band ({a['guard_band_mv']:.0f} mV) at {ss}. Over both corners:", "",
            "| candidate | largest m, both corners |", "|---|---|"]
    for name, row in a["table"].items():
        out.append(f"| {name} | {row['largest_m']} |")
    out.append("")

    out += ["### Worst margin over m = 1 to 6 by settling time (mV)", "",
            "| candidate | corner | " + " | ".join(f"{s:g} ns" for s in SETTLE_NS) + " |",
            "|---|---|" + "---|" * len(SETTLE_NS)]
    for name, row in a["table"].items():
        for c in corners:
            info = row["corners"][c]
            out.append(f"| {name} | {c} | " + " | ".join(f"{info['by_settle'][s]['margin_mv']:.0f}"
                                                        for s in SETTLE_NS) + " |")
    out.append("")

    # Single adder.
    out += [f"### One adder at {a['settle_ns']:g} ns", "",
            "| candidate | corner | highest 0 V | lowest 1 V | worst margin mV | CIN to COUT ps (worst) "
            "| A to SUM ps (worst) | energy fJ a change (mean) | C(A) fF | C(CIN) fF |",
            "|---|---|---|---|---|---|---|---|---|---|"]
    for name, row in a["table"].items():
        for c in corners:
            info = row["corners"][c]
            w = info["walk"]
            delays = w["delays"]
            cin_cout = delays.get("cin_cout", [])
            a_sum = delays.get("a_sum", [])
            def _worst_delay(values):
                if not values or any(v is None for v in values):
                    return "no 50 % crossing"
                return f"{max(values) * 1e12:.0f}"
            out.append(f"| {name} | {c} | {info['walk_swing']['highest_0']:.3f} | "
                       f"{info['walk_swing']['lowest_1']:.3f} | {info['walk_worst']['margin_mv']:.0f} | "
                       f"{_worst_delay(cin_cout)} | {_worst_delay(a_sum)} | {w['energy_fj_mean']:.1f} | "
                       f"{w['cap_a_ff']:.2f} | {w['cap_cin_ff']:.2f} |")
    out += ["", "Energy a change is the charge that the adder's own supply delivers, less leakage, less "
            "the load's charge only for the share that the supply delivered, times vdd. Pin capacitance is "
            f"charge over swing with 0.5 fF on each output, the largest over side states and both edges.", ""]

    # Chains' delays.
    out += ["### Chain delay, first CIN to last COUT (ps, rise / fall)", "",
            "| candidate | corner | " + " | ".join(f"m = {m}" for m in range(1, M_MAX + 1)) + " |",
            "|---|---|" + "---|" * M_MAX]
    for name, row in a["table"].items():
        for c in corners:
            d = row["corners"][c]["chain_delays"]
            out.append(f"| {name} | {c} | " + " | ".join(
                f"{_ps(d.get(f'd_chain_{m}_rise'))} / {_ps(d.get(f'd_chain_{m}_fall'))}"
                for m in range(1, M_MAX + 1)) + " |")
    out.append("")

    # Paper's cell.
    if "gdi_paper" in a["table"]:
        out += ["### The paper's cell", ""]
        for c in corners:
            info = a["table"]["gdi_paper"]["corners"][c]
            out.append(f"- {c}: one adder's highest 0 is {info['walk_swing']['highest_0']:.3f} V against VIL "
                       f"{a['thresholds'][c]['worst']['vil']:.3f} V; worst place in the chains: "
                       f"{_where(worst([info['per_m'][m] for m in range(1, M_MAX + 1)]))}.")
        out.append("")

    # Stage levels of the chosen cell.
    out += [f"### {chosen}: levels per stage in the chain of {M_MAX} at {a['settle_ns']:g} ns (V)", "",
            "Each hop settles lower, so the last stage receives the weakest carry. Highest 0 / lowest 1 over "
            "every experiment of the chain:", "",
            "| corner | stage | CIN | SUM | COUT |", "|---|---|---|---|---|"]
    for c in corners:
        for stage, levels in a["stages"][c].items():
            out.append(f"| {c} | {stage} | " + " | ".join(
                f"{_volts(levels[p]['highest_0'])} / {_volts(levels[p]['lowest_1'])}" for p in ("CIN", "SUM", "COUT"))
                + " |")
    out.append("")

    # Mismatch and guard band.
    s = a["sigma"][a["settle_ns"]]
    out += ["## Mismatch and guard band", "",
            "Sigma is the largest of any one margin over the samples; its place is named.", "",
            "| settling ns | samples | mean worst margin mV | least worst margin mV | largest sigma mV "
            "| its place | guard band (3 sigma) mV |",
            "|---|---|---|---|---|---|---|"]
    for settle in SETTLE_NS:
        x = a["sigma"][settle]
        out.append(f"| {settle:g} | {x['count']} | {x['mean_mv']:.0f} | {x['least_mv']:.0f} | "
                   f"{x['sigma_mv']:.1f} | {_where(x['where'])} | {GUARD_SIGMAS * x['sigma_mv']:.0f} |")
    out += ["", f"At {a['settle_ns']:g} ns the guard band is {a['guard_band_mv']:.0f} mV; every sample at "
            f"{tt} has its worst margin at {s['least_mv']:.0f} mV or above.", ""]

    # Datasheet figures and levels.
    out += ["## For the datasheet and signoff", "",
            f"Swing floor of {chosen} over every chain to m = 6 at {a['settle_ns']:g} ns:", "",
            "| corner | highest 0 V | lowest 1 V |", "|---|---|---|"]
    for c in corners:
        out.append(f"| {c} | {a['floor'][c]['highest_0']:.3f} | {a['floor'][c]['lowest_1']:.3f} |")
    lv = a["levels"]
    out += ["", f"CIN of stage {max(a['m_slow'], 1)} (the weakest carry): "
            + "; ".join(f"{c} highest 0 {a['cin_stage_m'][c]['highest_0']:.3f} V, lowest 1 "
                        f"{a['cin_stage_m'][c]['lowest_1']:.3f} V" for c in corners) + ".", "",
            "signoff's `levels` for FA_GDI_1, each rounded to the strict side at both corners:", "",
            "```toml",
            f"levels = {{SUM = [\"{lv['output_0']}\", \"{lv['output_1']}\"], "
            f"COUT = [\"{lv['output_0']}\", \"{lv['output_1']}\"], "
            f"CIN = [\"{lv['cin_0']}\", \"{lv['cin_1']}\"]}}",
            "```", "",
            "SUM and COUT: the receivers' lowest VIL and highest VIH. CIN: driven at the highest 0 and the "
            "lowest 1 that stage m's CIN reaches.", "",
            f"Slew thresholds for the library: {a['slew'][0]} % and {a['slew'][1]} % of vdd (delay "
            "threshold 50 %): every output crosses both, with 5 % of vdd to spare, at both corners once "
            f"settled ({SETTLE_NS[-1]:g} ns: " + "; ".join(
                f"{c} highest 0 {a['settled'][c]['highest_0']:.3f} V, lowest 1 {a['settled'][c]['lowest_1']:.3f} V"
                for c in corners) + ").", "",
            f"C(A)/C(CIN) of {chosen}: {a['cap_ratio']:.2f} (largest over the corners)."]
    if a["swap_is_miss"]:
        out += ["", "The ratio lies within 1.35, so the A/CIN swap fault cannot fail signoff's capacitance "
                "check: a listed miss, pending row `magtrack:fault:a_cin_swap_capacitance`."]
    out.append("")
    return "\n".join(out)
