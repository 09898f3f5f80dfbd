# ==============================================================================
# crossings.py -- block benches at the crossings of the ranges
# ==============================================================================
"""Runs each block's shortest bench, and the band bench of the band,
saturation and -3 dBm edge rows, at every corner of
crossings/riolt_crossings.toml, and the band edges in five mismatch samples at
slow and fast (crossings/riolt_edges_mismatch.toml), and writes doc/crossings.csv
from the tables that signoff sim leaves. Rows hold as the configuration states
them; a figure with no row is listed with an empty limit. Corners and benches
named on the command line (--corner, --bench) are run again and replace their
rows in the table. With --from-runs nothing is run: the table is written again
from the run folders that earlier runs left under build/crossings.
"""
import argparse
from concurrent.futures import ThreadPoolExecutor
import csv
from pathlib import Path
import re
import subprocess
import sys

CONFIG = "crossings/riolt_crossings.toml"
MISMATCH_CONFIG = "crossings/riolt_edges_mismatch.toml"
MISMATCH = {"band_edges": ["slow", "fast"]}
CORNERS = ["slow_hot", "fast_cold", "fast_cold_low", "fast_hot_low", "typ_low_cold", "typ_low_hot",
           "typ_high_cold", "typ_high_hot", "passive_slow", "passive_fast"]
BENCHES = {
    "bias_dc": ["headroom_v", "iref_ua"],
    "bias_loop": ["pm_deg", "pm_flat_deg"],
    "bias_ramp": ["iref_ua", "ictat_ua"],
    "xfmr_ac": ["xfmr_peak_ghz", "xfmr_phase_deg", "mode_margin_pct"],
    "pairs_driven": ["ipeak_unit_ma", "i3_ratio", "xfmr_driven_phase_deg"],
    "trim_q": ["trim_q_min"],
    "osc_free": ["tank_mv", "offset_pct"],
    "buffer_drive": ["out_mv", "vce_buf_v", "vbc_buf_v"],
    "band": ["unlocked_points", "edge_unlocked_points", "amplitude_mv", "hrr1_db", "vbc_peak_v", "f0_offset_pct"],
    "band_edges": ["code", "unlocked_points", "edge_unlocked_points", "f0_offset_pct"],
}
OUT = Path("build/crossings")
TABLE = Path("doc/crossings.csv")


def run(bench, corner):
    folder = OUT / f"{bench}_{corner}"
    config = MISMATCH_CONFIG if bench in MISMATCH else CONFIG
    done = subprocess.run(["signoff", "sim", config, bench, "--corner", corner, "--out", str(folder), "-j", "1"],
                          capture_output=True, text=True)
    (OUT / f"{bench}_{corner}.log").write_text(done.stdout + done.stderr)
    return done, folder


def reused(bench, corner):
    """The exit of an earlier run, from the log that run() left; a run with no
    log counts as failed."""
    log = OUT / f"{bench}_{corner}.log"
    code = 0 if log.is_file() and (OUT / f"{bench}_{corner}" / "spec/values.csv").is_file() else 2
    return subprocess.CompletedProcess([], code, "", "")


def figures(folder, bench):
    """name = value lines that the bench printed, from its run logs, by run:
    the folder under the bench's own (a corner, or a corner at one
    temperature). Where a command bench's summary and its decks print one
    name, the summary, the shallower log, wins."""
    found = {}
    top = folder / "spec" / bench
    logs = sorted(top.rglob("*.log"), key=lambda log: (-len(log.parts), str(log)))
    for log in logs:
        where = log.relative_to(top).parts[0]
        for line in log.read_text(errors="replace").splitlines():
            match = re.fullmatch(r"\s*(\w+)\s*=\s*([-+0-9.eE]+|nan|inf)\s*", line)
            if match:
                found.setdefault(match.group(1), {})[where] = match.group(2)
    return found


def statuses(folder):
    """Row name to (limit, status) from the table that signoff sim leaves."""
    table = folder / "spec/table.md"
    values = folder / "spec/values.csv"
    if not table.is_file() or not values.is_file():
        return {}, []
    names = [row["row"] for row in csv.DictReader(values.open())]
    lines = [line for line in table.read_text().splitlines()[2:] if line.startswith("|")]
    found = {}
    for name, line in zip(dict.fromkeys(names), lines):
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        found[name] = (cells[1], cells[7])
    return found, list(csv.DictReader(values.open()))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", action="append", choices=CORNERS + ["slow", "fast"])
    parser.add_argument("--bench", action="append", choices=list(BENCHES))
    parser.add_argument("--from-runs", action="store_true",
                        help="write the table from the run folders left in build/crossings")
    args = parser.parse_args()
    corners = args.corner or CORNERS
    benches = args.bench or list(BENCHES)
    OUT.mkdir(parents=True, exist_ok=True)
    rows = []
    if (args.corner or args.bench) and not args.from_runs:
        kept = [line for line in TABLE.read_text().splitlines()[2:] if line]
        rows = [row for row in csv.reader(kept) if not (row[0] in benches and row[1] in corners)]

    jobs = [(bench, corner) for bench in benches for corner in (MISMATCH[bench] if bench in MISMATCH else corners)
            if corner in corners or not args.corner]
    # one corner a worker; a command bench runs its own decks side by side
    if args.from_runs:
        results = [(job, reused(*job), OUT / f"{job[0]}_{job[1]}") for job in jobs]
    else:
        with ThreadPoolExecutor(max_workers=4) as pool:
            results = list(pool.map(lambda job: (job, *run(*job)), jobs))
    for (bench, corner), done, folder in results:
        # signoff sim exits 1 on a missed row too, so only a run that left no
        # table of values counts as failed
        printed = figures(folder, bench)
        judged, values = statuses(folder)
        if done.returncode != 0 and not values:
            rows.append([bench, corner, "", "", "", "", "", f"run failed (exit {done.returncode})"])
            continue
        for value in values:
            limit, status = judged.get(value["row"], ("", ""))
            rows.append([bench, corner, value["where"], value["row"], value["value"], value["unit"], limit, status])
        for name in BENCHES[bench]:
            for where, figure in sorted(printed.get(name, {"": "not printed"}).items()):
                rows.append([bench, corner, where, name, figure, "", "", ""])
    order = {bench: i for i, bench in enumerate(BENCHES)}
    places = CORNERS + ["slow", "fast"]
    rows.sort(key=lambda row: (order[row[0]], places.index(row[1])))

    with TABLE.open("w", newline="") as table:
        table.write("# generated by doc/crossings.py (make crossings) from signoff sim runs\n")
        writer = csv.writer(table)
        writer.writerow(["bench", "corner", "where", "row_or_figure", "value", "unit", "limit", "status"])
        writer.writerows(rows)
    failed = [row for row in rows if row[7].startswith("run failed")]
    if failed:
        sys.exit(f"{len(failed)} runs failed; see {OUT}")


if __name__ == "__main__":
    main()
