#!/usr/bin/env python3
"""Gaps, leads, overlap, skew and power of the clock generator phases."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wrdata  # noqa: E402

COLUMNS = ["time", "v(dvdd)", "v(clk)", "v(run)", "v(p1e)", "v(p1eb)", "v(p1)", "v(p1b)",
           "v(p2)", "v(p2b)", "i(vdvdd)"]
PAIRS = [("p1e", "p1eb"), ("p1", "p1b"), ("p2", "p2b")]
NS = 1e9


class WaveError(Exception):
    pass


def read_waves(path):
    try:
        columns = wrdata.read(path, COLUMNS)
    except wrdata.WrdataError as error:
        raise WaveError(str(error))
    time = columns["time"]
    if len(time) < 100:
        raise WaveError(f"{path}: only {len(time)} points")
    waves = {name[2:-1]: columns[name] for name in COLUMNS[1:]}
    waves["time"] = time
    return waves


def crossings(time, values, level, rising):
    """Times where values cross level in one direction, linearly interpolated."""
    found = []
    for k in range(1, len(time)):
        a, b = values[k - 1], values[k]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            found.append(time[k - 1] + (level - a) * (time[k] - time[k - 1]) / (b - a))
    return found


def intervals(time, values, level):
    """Spans where values stay above level, clipped to the record."""
    ups = crossings(time, values, level, True)
    downs = crossings(time, values, level, False)
    if values[0] > level:
        ups = [time[0]] + ups
    if values[-1] > level:
        downs = downs + [time[-1]]
    if len(ups) != len(downs) or any(d < u for u, d in zip(ups, downs)):
        raise WaveError("edges above the level do not pair up")
    return list(zip(ups, downs))


def overlap(first, second):
    total = 0.0
    spans = []
    for a0, a1 in first:
        for b0, b1 in second:
            start, end = max(a0, b0), min(a1, b1)
            if end > start:
                total += end - start
                spans.append((start, end))
    return total, spans


def last_before(times, limit, after=float("-inf")):
    chosen = None
    for t in times:
        if after < t < limit:
            chosen = t
    return chosen


def first_after(times, start):
    for t in times:
        if t > start:
            return t
    return None


def transition_times(time, values, low, high):
    """10 to 90 percent times of every full rising and falling edge."""
    result = []
    for rising in (True, False):
        starts = crossings(time, values, low if rising else high, rising)
        ends = crossings(time, values, high if rising else low, rising)
        for start in starts:
            end = first_after(ends, start)
            if end is not None:
                result.append(end - start)
    return result


def analyse(waves):
    time = waves["time"]
    vdd = sum(waves["dvdd"]) / len(waves["dvdd"])
    if not 0.9 < vdd < 1.5:
        raise WaveError(f"dvdd of {vdd:.3f} V is outside the supply range")
    half, low, high = 0.5 * vdd, 0.1 * vdd, 0.9 * vdd

    def edges(name, rising):
        return crossings(time, waves[name], half, rising)

    clk_rise, clk_fall = edges("clk", True), edges("clk", False)
    run_edges = sorted(edges("run", True) + edges("run", False))
    p1e_rise, p1e_fall = edges("p1e", True), edges("p1e", False)
    p1_rise, p1_fall = edges("p1", True), edges("p1", False)
    p2_rise, p2_fall = edges("p2", True), edges("p2", False)
    if len(clk_fall) < 4 or len(p2_rise) < 4 or len(p1_fall) < 4:
        raise WaveError("fewer than four clock cycles of phases")

    figures = {}

    # p1 against p2, every cycle
    p1_to_p2 = []
    for rise in p2_rise:
        fall = last_before(p1_fall, rise)
        if fall is not None:
            p1_to_p2.append(rise - fall)
    p2_to_p1 = []
    for rise in p1_rise:
        fall = last_before(p2_fall, rise)
        if fall is not None:
            p2_to_p1.append(rise - fall)
    if not p1_to_p2 or not p2_to_p1:
        raise WaveError("no p1 and p2 edge pairs")
    figures["gap_p1_p2_ns"] = min(p1_to_p2) * NS
    figures["delay_p1_p2_ns"] = max(p1_to_p2) * NS
    figures["gap_p2_p1_ns"] = min(p2_to_p1) * NS
    total, _ = overlap(intervals(time, waves["p1"], low), intervals(time, waves["p2"], low))
    figures["overlap_ns"] = total * NS

    # p1e per cycle, judged by run at the falling clock edge
    run_high = [interpolate(time, waves["run"], fall) > half for fall in clk_fall]
    wrong = 0
    leads, p1e_to_p2, p2_to_p1e = [], [], []
    for index, fall in enumerate(clk_fall):
        rise_p2 = first_after(p2_rise, fall)
        early = [t for t in p1e_fall if fall < t < (rise_p2 if rise_p2 else time[-1])]
        if bool(early) != run_high[index]:
            wrong += 1
        if not early or rise_p2 is None:
            continue
        p1e_to_p2.append(rise_p2 - early[-1])
        late = first_after(p1_fall, fall)
        if late is not None:
            leads.append(late - early[-1])
        fall_p2 = first_after(p2_fall, rise_p2)
        rise_p1e = first_after(p1e_rise, fall_p2) if fall_p2 is not None else None
        if rise_p1e is not None:
            p2_to_p1e.append(rise_p1e - fall_p2)
    if not p1e_to_p2 or not p2_to_p1e or not leads:
        raise WaveError("no cycle with p1e falling while run is high")
    figures["gap_p1e_p2_ns"] = min(p1e_to_p2) * NS
    figures["gap_p2_p1e_ns"] = min(p2_to_p1e) * NS
    figures["lead_p1e_p1_ns"] = min(leads) * NS
    figures["wrong_p1e_cycles"] = wrong

    # p1e and p2 together in a cycle where run was high
    _, spans = overlap(intervals(time, waves["p1e"], low), intervals(time, waves["p2"], low))
    shared = 0.0
    for start, end in spans:
        fall = last_before(clk_fall, start)
        if fall is not None and run_high[clk_fall.index(fall)]:
            shared += end - start
    figures["overlap_p1e_ns"] = shared * NS

    # p1e low while p1 is high, apart from the early fall
    late_rise = 0.0
    for rise in p1_rise:
        rise_p1e = first_after(p1e_rise, last_before(p2_fall, rise) or time[0])
        if rise_p1e is not None and rise_p1e > rise and interpolate(time, waves["p1e"], rise) < half:
            late_rise = max(late_rise, rise_p1e - rise)
    figures["late_p1e_ns"] = late_rise * NS

    # run edges inside a p1 to p2 gap
    inside = 0
    for t in run_edges:
        fall = last_before(p1_fall, t)
        rise = first_after(p2_rise, fall) if fall is not None else None
        if rise is not None and t < rise:
            inside += 1
    figures["run_gap_edges"] = inside

    # complements
    skew = 0.0
    for true, complement in PAIRS:
        for rising in (True, False):
            mine = edges(true, rising)
            other = edges(complement, not rising)
            if len(mine) != len(other):
                raise WaveError(f"{true} and {complement} have unequal edge counts")
            for a, b in zip(mine, other):
                skew = max(skew, abs(a - b))
    figures["skew_ns"] = skew * NS
    slopes = []
    for pair in PAIRS:
        for name in pair:
            slopes.extend(transition_times(time, waves[name], low, high))
    figures["edge_ns"] = max(slopes) * NS

    # hold window, from p2 up to the clock edge that ends the hold
    windows = []
    for rise in p2_rise:
        end = clk_rise_after(clk_rise, rise)
        if end is not None:
            windows.append(end - rise)
    figures["hold_window_ns"] = min(windows) * NS

    # supply power over whole periods after the last run edge
    starts = [t for t in clk_rise if t > run_edges[-1]] if run_edges else clk_rise
    if len(starts) < 2:
        raise WaveError("no whole clock period after the last run edge")
    power = [-v * i for v, i in zip(waves["dvdd"], waves["vdvdd"])]
    figures["clk_power_mw"] = integrate(time, power, starts[0], starts[-1]) / (starts[-1] - starts[0]) * 1e3
    return figures


def clk_rise_after(clk_rise, start):
    return first_after(clk_rise, start)


def interpolate(time, values, at):
    if not time[0] <= at <= time[-1]:
        raise WaveError(f"{at:g} s lies outside the record")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= at:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    return values[low] + (values[high] - values[low]) * (at - time[low]) / span


def integrate(time, values, start, end):
    total = 0.0
    for k in range(1, len(time)):
        a, b = max(time[k - 1], start), min(time[k], end)
        if b > a:
            total += 0.5 * (interpolate(time, values, a) + interpolate(time, values, b)) * (b - a)
    return total


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("clkgen_gaps: SIGNOFF_DIR is not set")
    try:
        figures = analyse(read_waves(os.path.join(folder, "phases.txt")))
    except WaveError as error:
        sys.exit(f"clkgen_gaps: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
