"""Margin analysis tables from the model files"""

import argparse
import json
import resource
import sys
from pathlib import Path

import numpy as np

from . import logicbench, model

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc" / "margins.rst"
CORNERS = ("tt", "ss", "ff")
SEED = 1
PLAN_OFFSET_DIFF_MV = 8.5
PLAN_DUTY_PS = 1.5
BEGIN = ".. generated table: "
END = ".. end of generated table"
COMMAND = "python3 -m dqslice.margin_tables"


class TableError(RuntimeError):
    pass


# Model variants

def plan_receiver(link):
    """The model with the plan's receiver: 8.5 mV offset difference, 1.5 ps of untrimmed duty
    error, no drift, no sampler offsets in the levels and no strobe draws."""
    plan = link.with_even_strobe(PLAN_DUTY_PS)
    plan.offset_e_mv = np.zeros(0)
    plan.offset_o_mv = np.zeros(0)
    plan.offset_diff_3sigma_mv = PLAN_OFFSET_DIFF_MV
    return plan


def no_crosstalk(link):
    quiet = link._copy()
    quiet.aggressors = [model.Pulse(pulse.start_ps, np.zeros_like(pulse.values)) for pulse in link.aggressors]
    quiet._shape = None
    return quiet


def bound_model(link):
    """The model whose margins at the best point are receiver_bound()."""
    bound = plan_receiver(link)
    bound.offset_diff_3sigma_mv = 0.0
    bound.odd_ps = np.zeros(model.DELAY_CODES)
    return bound


# Figures

def part_name(part):
    return "nominal part" if part == 0 else f"{part:+g} sigma part"


def trained(path, link, folder, log):
    """Logic bring-up of the nominal part and of each judged part on a model file."""
    points = {}
    for part in dict.fromkeys((0.0,) + link.judged_parts()):
        log(f"margin_tables: bring-up of the {part_name(part)} on {path}")
        found = logicbench.bringup(path, Path(folder) / f"{part:+g}", SEED, part_sigma=part, report_checks=True)
        flags = [name for name, value in found.flags.items() if value]
        for failure in found.check_failures:
            log(f"margin_tables: the {part_name(part)} misses a check of the logic bench: {failure}")
        points[part] = dict(vref_codes=found.vref_codes, delay_code=found.delay_code,
                            dcc_code=found.dcc_code, flags=flags, check_failures=found.check_failures)
    return points


def corner_figures(corner, link, points, log):
    figures = {"points": points}
    eye = link.pda_eye()
    figures.update(eye_mv=eye.height * 1e3, eye_ui=eye.width_ui,
                   quiet_eye_mv=no_crosstalk(link).pda_eye().height * 1e3)

    # each part at its trained codes, and the worst of the judged ones
    for part, point in points.items():
        codes = (point["vref_codes"], point["delay_code"], point["dcc_code"])
        point["margin_mv"], point["margin_ui"], _ = link.margins(*codes, part)
        point["dev_ps"] = link.part_dev_ps(point["delay_code"], part)
        point["residual_ps"] = link.duty_ps(point["delay_code"], point["dcc_code"], part)
    judged = {part: (points[part]["vref_codes"], points[part]["delay_code"], points[part]["dcc_code"])
              for part in link.judged_parts()}
    figures["judged_mv"], figures["judged_ui"], _ = link.judged_margins(judged)

    # best points and reach, as built, with the plan's receiver and with no mismatch
    for name, variant in (("built", link), ("plan", plan_receiver(link)), ("bound", bound_model(link))):
        log(f"margin_tables: {corner} best point and reach, {name}")
        figures[f"{name}_mv"], figures[f"{name}_ui"] = variant.best_margins()
        figures[f"{name}_reach_db"] = variant.reach_db()
    return figures


# Tables

def grid(header, rows):
    """A simple reStructuredText table."""
    widths = [max(len(str(row[k])) for row in [header] + rows) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    line = lambda row: "  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip()
    return "\n".join([rule, line(header), rule] + [line(row) for row in rows] + [rule])


def by_corner(figures, label, text):
    return [label] + [text(figures[corner]) for corner in CORNERS]


def budget_table(links):
    rows = []
    for label, text in (
            ("random jitter (Gaussian)", lambda link: f"{model.RJ_PS_RMS:g} ps rms"),
            ("deterministic jitter, each side", lambda link: f"{model.DJ_PS / 2:g} ps"),
            ("strobe drift after the preamble", lambda link: f"{abs(link.drift_ps):.2f} ps "
                                                             f"{'late' if link.drift_ps >= 0 else 'early'}"),
            ("sampler noise (Gaussian)", lambda link: f"{link.budget().noise_mv_rms:g} mV rms"),
            ("half the 3-sigma offset difference", lambda link: f"{link.offset_diff_3sigma_mv / 2:.2f} mV"),
            ("mismatch draws of the strobe", draws_text),
            ("draws' mean odd timing less nominal", lambda link: spread(link.part_mean_ps)),
            ("draws' sigma of odd timing", lambda link: spread(link.part_sigma_ps)),
            ("pooled sigma, and its 90 % bound", lambda link: f"{link.part_sigma_pooled_ps:.2f} and "
                                                           f"{link.part_sigma_bound_ps:.2f} ps"),
            ("duty trim, down and up", lambda link: f"{-link.trim_shift_ps[0]:.1f} and "
                                                 f"{link.trim_shift_ps[-1]:.1f} ps")):
        rows.append([label] + [text(links[corner]) for corner in CORNERS])
    return grid(["term", *CORNERS], rows)


def draws_text(link):
    if not link.has_parts:
        return "none"
    codes = ", ".join(str(code) for code in link.part_codes)
    return f"{link.part_odd_ps.shape[0]} at code{'s' if len(link.part_codes) > 1 else ''} {codes}"


def spread(values):
    if values.size == 0:
        return "none"
    low, high = float(np.min(values)), float(np.max(values))
    return f"{low:.1f} ps" if round(low, 1) == round(high, 1) else f"{low:.1f} to {high:.1f} ps"


def parts_table(links, figures):
    rows = [by_corner(figures, "peak-distortion eye", lambda f: f"{f['eye_mv']:.1f} mV, {f['eye_ui']:.3f} UI"),
            by_corner(figures, "the same without crosstalk", lambda f: f"{f['quiet_eye_mv']:.1f} mV")]
    parts = list(dict.fromkeys(part for corner in CORNERS for part in figures[corner]["points"]))
    for part in parts:
        point = lambda f: f["points"].get(part)
        rows.append(by_corner(figures, f"{part_name(part)}: delay, trim",
                              lambda f: "none" if point(f) is None else
                              f"{point(f)['delay_code']}, {point(f)['dcc_code']:+d}" +
                              (" (" + ", ".join(point(f)["flags"]) + ")" if point(f)["flags"] else "")))
        if part:
            rows.append(by_corner(figures, f"{part_name(part)}: odd timing less nominal",
                                  lambda f: "none" if point(f) is None else f"{point(f)['dev_ps']:+.1f} ps"))
        rows.append(by_corner(figures, f"{part_name(part)}: residual duty error",
                              lambda f: "none" if point(f) is None else f"{point(f)['residual_ps']:+.2f} ps"))
        rows.append(by_corner(figures, f"{part_name(part)}: margin",
                              lambda f: "none" if point(f) is None else
                              f"{point(f)['margin_mv']:.1f} mV, {point(f)['margin_ui']:.3f} UI"))
    rows.append(by_corner(figures, "margin rows (worst judged part)",
                          lambda f: f"{f['judged_mv']:.1f} mV, {f['judged_ui']:.3f} UI"))
    return grid(["figure", *CORNERS], rows)


def bound_table(figures):
    rows = []
    for name, label in (("built", "as built"), ("plan", "plan's receiver budget"),
                        ("bound", "no receiver mismatch")):
        rows.append(by_corner(figures, f"margin at the best point, {label}",
                              lambda f: f"{f[name + '_mv']:.1f} mV, {f[name + '_ui']:.3f} UI"))
    for name, label in (("built", "as built"), ("plan", "plan's receiver budget"),
                        ("bound", "no receiver mismatch")):
        rows.append(by_corner(figures, f"reach, {label}", lambda f: f"{f[name + '_reach_db']:.1f} dB"))
    return grid(["figure", *CORNERS], rows)


def sources_text(sources):
    lines = [f"Written by ``{COMMAND}`` from these model files:", ""]
    for corner in CORNERS:
        path, generated_by = sources[corner]
        lines.append(f"* {corner}: ``{path}``, made by ``{generated_by}``")
    return "\n".join(lines)


def replace_tables(text, tables):
    """The document with each generated table's lines replaced. Every table must be there once."""
    lines = text.split("\n")
    out, index, seen = [], 0, set()
    while index < len(lines):
        line = lines[index]
        out.append(line)
        index += 1
        if not line.startswith(BEGIN):
            continue
        name = line[len(BEGIN):].strip()
        if name not in tables or name in seen:
            raise TableError(f"unknown or repeated generated table {name!r}")
        seen.add(name)
        while index < len(lines) and lines[index] != END and not lines[index].startswith(BEGIN):
            index += 1
        if index == len(lines) or lines[index] != END:
            raise TableError(f"generated table {name!r} has no end line")
        out += ["", tables[name], "", END]
        index += 1
    missing = set(tables) - seen
    if missing:
        raise TableError(f"the document has no place for {', '.join(sorted(missing))}")
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the tables of doc/margins.rst from the model files.")
    parser.add_argument("--models", type=Path, default=logicbench.DATA, help="folder of the model_C.json files")
    parser.add_argument("--doc", type=Path, default=DOC)
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "margin_tables",
                        help="run folder of the logic bring-ups")
    arguments = parser.parse_args(argv)
    log = lambda text: print(text, flush=True)

    links, figures, sources = {}, {}, {}
    for corner in CORNERS:
        try:
            path = logicbench.model_file(corner, arguments.models)
            link = model.LinkModel.from_json(path)
            generated_by = json.loads(Path(path).read_text()).get("generated_by", "an unnamed command")
            points = trained(path, link, arguments.folder / corner, log)
            figures[corner] = corner_figures(corner, link, points, log)
        except (logicbench.LogicBenchError, model.ModelError) as error:
            log(f"margin_tables: {corner}: {error}")
            return 1
        links[corner] = link
        sources[corner] = (Path(path).relative_to(ROOT) if Path(path).is_relative_to(ROOT) else path,
                           generated_by)

    tables = {"sources": sources_text(sources), "budget": budget_table(links),
              "parts": parts_table(links, figures), "bound": bound_table(figures)}
    try:
        text = replace_tables(arguments.doc.read_text(), tables)
    except (OSError, TableError) as error:
        log(f"margin_tables: {arguments.doc}: {error}")
        return 1
    arguments.doc.write_text(text)
    for name, table in tables.items():
        log(f"margin_tables: {name}\n{table}")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    cpu = sum(item.ru_utime + item.ru_stime for item in usage)
    log(f"margin_tables: wrote {arguments.doc}, CPU time {cpu:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
