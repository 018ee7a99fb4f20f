#!/usr/bin/env python3
"""Datasheet builder."""

import argparse
import csv
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from sinew.waves import MeasurementError  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]

# Drawn blocks with a configuration of their own
DRAWN_BLOCKS = ["data_column", "replica_column", "delay_line"]

# Netlist behind each bench's figures
SOURCES = {
    "macro": "extracted read path",
    "active": "extracted read path",
    "read_path": "extracted read path",
    "standby": "extracted column",
    "reset_write": "extracted read path",
    "second_reset": "extracted read path",
    "power_up": "extracted read path",
    "dvs_ramp": "extracted read path",
    "column_read": "extracted column",
    "data_column": "drawn column",
    "replica_read": "extracted replica",
    "write_margin": "schematic",
    "hold_snm": "schematic",
    "delay_line": "extracted delay line",
    "level_shifter": "schematic",
    "input_timing": "schematic",
    "logic": "RTL in Icarus",
    "reset": "RTL in Icarus",
    "flow": "routed logic",
}
MODEL_SOURCES = {
    "agreement_pct": "model against extracted read path",
    "first_pass_diff": "model against extracted read path",
    "replica_error_pct": "model against extracted replica",
}

# What the bench behind a figure holds or leaves out that the row's words do not say,
# printed after the row's words wherever the figure is
FIGURE_NOTES = {
    "standby.array_na_per_bit": "Measured with the checkerboard in the cells; cells holding 1 draw more, "
                                "from the precharged read bitline through their read port.",
    "active.supply_ua": "Leaves out cal_ctrl's own current, because the logic runs in Icarus; "
                        "only cal_ctrl's seven output buffers are on transistors.",
}

# Benches that run no process corner of their own
NO_CORNER = {
    "RTL in Icarus": "no corner",
    "routed logic": "slow and fast Liberty",
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^\s*([A-Za-z_][A-Za-z_0-9]*)\s*=\s*({NUMBER})(?:\s|$)")


def read_figures(path):
    """Return every 'name = number' line of a log, the last value of each name."""
    if not os.path.exists(path):
        raise MeasurementError(f"{path}: no such file")
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE_LINE.match(line)
            if match:
                figures[match.group(1)] = float(match.group(2))
    return figures


def read_table(path):
    """Read signoff's spec/table.md into a dict keyed by the row's description."""
    if not os.path.exists(path):
        raise MeasurementError(f"{path}: no such file")
    rows = {}
    with open(path) as handle:
        lines = [line.rstrip("\n") for line in handle if line.startswith("|")]
    if len(lines) < 3 or not lines[0].startswith("| Row |"):
        raise MeasurementError(f"{path}: no specification table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise MeasurementError(f"{path}: garbled row {line!r}")
        row = dict(zip(header, cells))
        rows[row["Row"]] = row
    return rows


def read_values(path):
    """Read signoff's spec/values.csv as a list of (row, where, value)."""
    if not os.path.exists(path):
        raise MeasurementError(f"{path}: no such file")
    values = []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise MeasurementError(f"{path}: missing columns")
        for record in reader:
            try:
                values.append((record["row"], record["where"], float(record["value"])))
            except (TypeError, ValueError) as error:
                raise MeasurementError(f"{path}: garbled value in {record}") from error
    return values


def load_rows(config_path):
    """Return the configuration's rows in order, locked ones first, with their source."""
    def load(path):
        with open(os.path.join(ROOT, path), "rb") as handle:
            return tomllib.load(handle)

    config = load(config_path)
    chain = [load(config["include"])] if "include" in config else []
    rows = []
    for part in chain + [config]:
        for spec in part.get("spec", []):
            bench, figure = spec["figure"].split(".", 1)
            source = MODEL_SOURCES.get(figure, "model") if bench == "model" else SOURCES.get(bench)
            if source is None:
                raise MeasurementError(f"no source known for the bench of row {spec['name']}")
            rows.append(dict(spec, bench=bench, source=source, locked=part is not config))
    return rows


def sample_statistics(rows, values):
    """Mean, standard deviation and the mean moved 4.5 sigma toward the limit, for every row
    judged over mismatch samples, at each of its run points."""
    statistics = []
    for row in rows:
        # A row judged on a statistic prints that figure alone; its samples are those of the
        # row that judges each sample of the same bench figure
        if not row.get("samples") or row.get("statistic"):
            continue
        points = {}
        for name, where, value in values:
            if name != row["name"]:
                continue
            point, marker, sample = where.partition(" sample ")
            if not marker:
                raise MeasurementError(f"{name}: value at {where!r} names no sample")
            points.setdefault(point, []).append(value)
        if not points:
            raise MeasurementError(f"{row['name']}: no sample values")
        for point, samples in points.items():
            if len(samples) != row["samples"]:
                raise MeasurementError(f"{row['name']} at {point}: {len(samples)} samples, expected {row['samples']}")
            mean = sum(samples) / len(samples)
            sigma = (sum((value - mean) ** 2 for value in samples) / (len(samples) - 1)) ** 0.5
            edge = mean - 4.5 * sigma if "min" in row else mean + 4.5 * sigma
            statistics.append((row, point, mean, sigma, edge))
    return statistics


def margin(row, worst):
    """Distance of the worst figure inside its limit, negative when missed."""
    sides = []
    if "min" in row:
        sides.append(worst - row["min"])
    if "max" in row:
        sides.append(row["max"] - worst)
    return min(sides)


def status_word(text):
    for word in ("met", "missed", "not measured"):
        if text.startswith(word):
            return word
    return text


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}" if row["min"] != row["max"] else f"exactly {row['min']:g}"
    return f"at least {row['min']:g}" if "min" in row else f"at most {row['max']:g}"


def row_lines(rows, table):
    """Datasheet lines for rows, with their worst corner, margin and source."""
    lines = ["| Row | Limit | Worst | Unit | Where | Margin | Source | Status |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        entry = table.get(row["about"])
        if entry is None:
            raise MeasurementError(f"row {row['name']} is not in the run's table")
        worst, unit = entry["Worst"], row.get("unit", "")
        spare = f"{margin(row, float(worst)):.4g}" if worst else ""
        where = NO_CORNER.get(row["source"], entry["Where"])
        note = FIGURE_NOTES.get(row["figure"])
        about = f"{row['about']}. *{note}*" if note else row["about"]
        lines.append(f"| {about} | {limit_text(row)} | {worst} | {unit} | {where} "
                     f"| {spare} | {row['source']} | {status_word(entry['Status'])} |")
    return lines


def point_folder(bench_folder, where):
    """Run folder of a table's 'where' text, e.g. 'ff_hot va=0.9 sample 13'."""
    return os.path.join(bench_folder, where.replace("=", "_").replace(" ", "_"))


def save_plot(figure, out):
    """Lay out, write and close one plot."""
    import matplotlib.pyplot as plt

    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def plot_delay(spec, out):
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    for corner in CORNERS:
        figures = read_figures(os.path.join(spec, "delay_line", f"{corner}_va_0.9", "run.log"))
        delays = [figures[f"t{code}"] * 1e9 for code in range(8)]
        axes.plot(range(8), delays, marker="o", label=corner)
    axes.set_xlabel("code")
    axes.set_ylabel("RRWL to SAE (ns)")
    axes.set_title("Delay line, Va 0.9 V, 10 fF load")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    save_plot(figure, out)


def plot_butterfly(spec, where, out):
    import matplotlib.pyplot as plt
    from sinew import snm

    folder = point_folder(os.path.join(spec, "hold_snm"), where)
    q_forced, qb_response = snm.read_sweep(os.path.join(folder, "snm_force_q.txt"))
    qb_forced, q_response = snm.read_sweep(os.path.join(folder, "snm_force_qb.txt"))
    (q1, qb1), (q2, qb2) = snm.smaller_square(q_forced, qb_response, qb_forced, q_response)
    side = min(snm.lobe_squares(q_forced, qb_response, qb_forced, q_response))

    figure, axes = plt.subplots(figsize=(4, 4), dpi=100)
    axes.plot(q_forced, qb_response, label="QB against forced Q")
    axes.plot(q_response, qb_forced, label="Q against forced QB")
    axes.add_patch(plt.Rectangle((min(q1, q2), min(qb1, qb2)), abs(q2 - q1), abs(qb2 - qb1),
                                 fill=False, color="k", linestyle="--"))
    axes.set_xlabel("Q (V)")
    axes.set_ylabel("QB (V)")
    axes.set_title(f"Hold butterfly, {where}\nsquare {side * 1e3:.1f} mV", fontsize=9)
    axes.set_aspect("equal")
    axes.legend(fontsize=7, loc="upper right")
    save_plot(figure, out)


def plot_write_margin(values, out):
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    series = (("wwl_margin", "Va 0.9 V, Vmax 1.14 V"), ("wwl_margin_high_va", "Va = Vmax = 1.14 V"))
    rows = {row for row, _ in series}
    corners = [corner for corner in CORNERS
               if any(name in rows and where.split()[0] == corner for name, where, _ in values)]
    for index, (row, label) in enumerate(series):
        for position, corner in enumerate(corners):
            points = [value for name, where, value in values if name == row and where.split()[0] == corner]
            if points:
                axes.plot([position + 0.15 * index] * len(points), points, "o", alpha=0.5,
                          color=f"C{index}", label=label)
                label = None
    axes.axhline(150, color="k", linestyle="--", linewidth=1)
    axes.set_xticks(range(len(corners)), corners)
    axes.set_ylabel("margin (mV)")
    axes.set_title("Write-wordline margin, -20 C, each point a mismatch sample", fontsize=9)
    axes.legend(fontsize=7)
    save_plot(figure, out)


def model_points(model_folder):
    """Return (va, model access, transistor access) of every run folder of the model bench."""
    points = []
    for name in sorted(os.listdir(model_folder)):
        figures = read_figures(os.path.join(model_folder, name, "command.log"))
        for key in ("va_v", "access_model_ns", "access_ns"):
            if key not in figures:
                raise MeasurementError(f"{model_folder}/{name}: no {key}")
        points.append((name, figures["va_v"], figures["access_model_ns"], figures["access_ns"]))
    if not points:
        raise MeasurementError(f"{model_folder}: no runs")
    return points


def plot_access(sweep_points, corner_points, out):
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    sweep = sorted((va, model, transistor) for _, va, model, transistor in sweep_points)
    axes.plot([p[0] for p in sweep], [p[1] for p in sweep], "-", color="C0", label="model, tt")
    axes.plot([p[0] for p in sweep], [p[2] for p in sweep], "o", color="C0", label="transistors, tt")
    for name, va, model, transistor in corner_points:
        if not name.startswith("tt"):
            axes.plot([va], [transistor], "s", fillstyle="none", label=f"transistors, {name}")
            axes.plot([va], [model], "x", color="k")
    axes.axhline(8, color="k", linestyle="--", linewidth=1)
    axes.set_xlabel("Va (V)")
    axes.set_ylabel("CLK to DOUT after calibration (ns)")
    axes.set_title("Access against Va (x: model at that corner)", fontsize=9)
    axes.legend(fontsize=6)
    save_plot(figure, out)


def build(run, sweep, name, sweep_name, out_doc, out_plots):
    macro_spec = os.path.join(run, "sinew_boost", "spec")
    table = read_table(os.path.join(macro_spec, "table.md"))
    values = read_values(os.path.join(macro_spec, "values.csv"))
    rows = load_rows("signoff/sinew_boost.toml")
    # The drawn blocks' own rows, each from its configuration's run
    column_rows = []
    for block in DRAWN_BLOCKS:
        table.update(read_table(os.path.join(run, block, "spec", "table.md")))
        column_rows += [row for row in load_rows(f"signoff/{block}.toml") if not row["locked"]]
    binding = [row for row in rows if row["locked"] and not row.get("stretch")]
    stretch = [row for row in rows if row.get("stretch")]
    project = [row for row in rows if not row["locked"]] + column_rows

    # Access before and after calibration, from the model bench's transistor runs
    print("datasheet: reading the model bench's runs")
    corner_points = model_points(os.path.join(macro_spec, "model"))
    mid = {}
    for point in sorted(os.listdir(os.path.join(macro_spec, "model"))):
        figures = read_figures(os.path.join(macro_spec, "model", point, "command.log"))
        for key in ("access_mid_ns", "access_ns", "cal_code", "access_model_mid_ns"):
            if key not in figures:
                raise MeasurementError(f"model/{point}: no {key}")
        mid[point] = figures
    sweep_points = model_points(os.path.join(sweep, "spec", "model"))

    # Plots
    os.makedirs(out_plots, exist_ok=True)
    hold_where = table[next(row["about"] for row in rows if row["name"] == "hold_snm")]["Where"]
    print("datasheet: drawing the plots")
    plot_delay(macro_spec, os.path.join(out_plots, "delay_code.png"))
    plot_butterfly(macro_spec, hold_where, os.path.join(out_plots, "hold_butterfly.png"))
    plot_write_margin(values, os.path.join(out_plots, "write_margin.png"))
    plot_access(sweep_points, corner_points, os.path.join(out_plots, "access_va.png"))

    spread = []
    for row, point, mean, sigma, edge in sample_statistics(rows, values):
        side = "less" if "min" in row else "plus"
        limit = row["min"] if "min" in row else row["max"]
        spread.append(f"| `{row['name']}` | {point} | {mean:.4g} | {sigma:.3g} | {edge:.4g} ({side}) | {limit:g} "
                      f"| {row.get('unit', '')} |")

    pending = []
    with open(os.path.join(ROOT, "signoff", "pending")) as handle:
        for line in handle:
            if line.strip():
                key, _, reason = line.strip().partition(" ")
                pending.append((key, reason.strip()))

    relative = os.path.relpath(out_plots, os.path.dirname(out_doc))
    text = DATASHEET.format(
        run=name,
        sweep_name=sweep_name,
        binding="\n".join(row_lines(binding, table)),
        stretch="\n".join(row_lines(stretch, table)),
        project="\n".join(row_lines(project, table)),
        mid="\n".join(
            [f"| {point} | {figures['access_mid_ns']:.3f} | {figures['access_model_mid_ns']:.3f} "
             f"| {int(figures['cal_code'])} | {figures['access_ns']:.3f} |"
             for point, figures in mid.items()]),
        pending="\n".join(f"| `{key}` | {reason} |" for key, reason in pending) or "| none | |",
        spread="\n".join(spread),
        plots=relative,
        layout=os.path.relpath(os.path.join(ROOT, "doc"), os.path.dirname(out_doc)),
    )
    with open(out_doc, "w") as handle:
        handle.write(text)
    print(f"datasheet: wrote {out_doc} and four plots in {out_plots}")


DATASHEET = """# sinew-boost datasheet

<!-- Generated by scripts/make_datasheet.py (make datasheet); edit the script, not this file. -->

sinew-boost is a 16-word by 16-bit 8T SRAM hard macro on IHP SG13G2. The array and its read port run on the scaled supply Va, the write wordlines are lifted to the fixed supply Vmax, and a start-up calibration sets the sense-enable delay against a replica column. Every figure below comes from {run}, unless a section names another run. The Source column says which netlist made a figure: the extracted read path (the drawn data column, replica column and delay line with their extracted capacitance, the row decoder and the control as schematics), the extracted column or delay line alone, the schematic, the real-number model, the RTL or the routed logic.

## Operating conditions

| Condition | Range |
|---|---|
| Vmax | 1.14 to 1.26 V |
| Va | 0.9 V to Vmax |
| Temperature | -20 to 85 C |
| Clock | 50 MHz, rising edge starts an access |
| Supply order at power-up | either, Vmax first or Va first |
| Va ramp | 0.3 V/us, clock stopped, then RST_N pulsed to recalibrate |

VA and VAA must be joined outside the macro. Inputs need 1.0 ns setup and 0.2 ns hold at the rising edge of CLK (rows below).

## Binding rows

{binding}

## Stretch rows

{stretch}

## Project rows

{project}

## Mismatch spread

Each row below is judged over fixed-seed mismatch samples at the corners it names. Thirty samples show about two sigma of the spread, while a memory is expected to hold at four and a half sigma or more, so the table gives the mean and the standard deviation of each row's samples and the mean moved 4.5 sigma toward the row's limit. That figure is an estimate from 30 samples, not a bound.

| Row | Where | Mean | Sigma | Mean 4.5 sigma toward the limit | Limit | Unit |
|---|---|---|---|---|---|---|
{spread}

## Access before and after calibration

Access is CLK at 50% to DOUT0 at 50% for a read of 1 on the reduced deck of the model bench (control and row decoder as schematics, the extracted replica, delay line and data column, with the loads of the other fifteen columns). The mid code 4 is the code that CAL_BYPASS selects, read before any calibration. The model column gives the model's access at code 4. A read of 0 can be slower: the whole macro's worst read in the binding rows is a falling DOUT.

| Run | Access at code 4 (ns) | Model at code 4 (ns) | Calibrated code | Access after calibration (ns) |
|---|---|---|---|---|
{mid}

## Plots

![Delay against code at the five corners]({plots}/delay_code.png)

![Hold butterfly of the worst sample with its square]({plots}/hold_butterfly.png)

![Write-wordline margin samples]({plots}/write_margin.png)

![Access against Va from the model, with the transistor points]({plots}/access_va.png)

The line of this plot is the model bench at tt for Va 0.9 to 1.2 V, from {sweep_name}. The points are the model bench's runs of the main run above.

![Four drawn data columns abutted, the drawn replica beside them and the drawn delay line under it, to one scale]({layout}/layout.png)

## Not met or not built

These items of the sign-off list are open in this run.

| Item | Reason |
|---|---|
{pending}
"""


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build doc/datasheet.md from a sign-off run.")
    parser.add_argument("--run", default=os.path.join(ROOT, "build", "signoff"))
    parser.add_argument("--sweep", default=os.path.join(ROOT, "build", "model_sweep"))
    parser.add_argument("--name", required=True, help="the run that made the figures, in words")
    parser.add_argument("--sweep-name", required=True, help="the run of the Va sweep, in words")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "datasheet.md"))
    parser.add_argument("--plots", default=os.path.join(ROOT, "doc", "datasheet"))
    args = parser.parse_args(argv)
    try:
        build(args.run, args.sweep, args.name, args.sweep_name, args.out, args.plots)
    except (MeasurementError, KeyError, StopIteration) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
