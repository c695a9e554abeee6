# SVG plots from the jinja2 template

import math

import jinja2
import numpy as np

COLORS = ("#1f77b4", "#d62728", "#2ca02c", "#9467bd", "#ff7f0e", "#8c564b")
TEMPLATES = jinja2.Environment(loader=jinja2.PackageLoader("bigcopier", "templates"),
                               undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True)


def _nice_ticks(low, high, count=6):
    span = high - low
    step = 10 ** math.floor(math.log10(span / count))
    for factor in (1, 2, 2.5, 5, 10):
        if span / (step * factor) <= count:
            step *= factor
            break
    first = math.floor(low / step + 1e-9)
    last = math.ceil(high / step - 1e-9)
    return [round(index * step, 12) for index in range(first, last + 1)]


def _label(value):
    return f"{value:g}"


class Axis:
    def __init__(self, values, log, start, stop, limits=None):
        values = np.asarray(values, dtype=float)
        values = values[np.isfinite(values) & ((values > 0) if log else True)]
        low, high = limits if limits else (float(values.min()), float(values.max()))
        if log:
            low, high = 10 ** math.floor(math.log10(low)), 10 ** math.ceil(math.log10(high))
            self.ticks = [10.0 ** exponent for exponent in range(round(math.log10(low)), round(math.log10(high)) + 1)]
        else:
            if high == low:
                high = low + 1
            self.ticks = _nice_ticks(low, high)
            if not limits:
                low, high = self.ticks[0], self.ticks[-1]
            self.ticks = [tick for tick in self.ticks if low - 1e-9 <= tick <= high + 1e-9]
        self.log, self.low, self.high, self.start, self.stop = log, low, high, start, stop

    def __call__(self, value):
        if self.log:
            fraction = (math.log10(value) - math.log10(self.low)) / (math.log10(self.high) - math.log10(self.low))
        else:
            fraction = (value - self.low) / (self.high - self.low)
        return self.start + fraction * (self.stop - self.start)

    def inside(self, value):
        return math.isfinite(value) and (value > 0 or not self.log) and self.low <= value <= self.high


def plot(series, title, x_label, y_label, command, x_log=False, y_log=False, x_limits=None, y_limits=None,
         legend="upper right", width=640, height=420):
    """Line plot of (label, x, y) series."""
    left, right, top, bottom = 70, width - 20, 34, height - 50
    x_axis = Axis(np.concatenate([np.asarray(x, dtype=float) for _, x, _ in series]), x_log, left, right, x_limits)
    y_axis = Axis(np.concatenate([np.asarray(y, dtype=float) for _, _, y in series]), y_log, bottom, top, y_limits)
    rendered = []
    for index, (label, xs, ys) in enumerate(series):
        points = " ".join(f"{x_axis(x):.1f},{y_axis(y):.1f}" for x, y in zip(xs, ys)
                          if x_axis.inside(x) and y_axis.inside(y))
        rendered.append({"label": label, "color": COLORS[index % len(COLORS)], "points": points})
    return TEMPLATES.get_template("plot.svg.j2").render(
        width=width, height=height, left=left, right=right, top=top, bottom=bottom, title=title,
        x_label=x_label, y_label=y_label, command=command, series=rendered,
        legend_top=top + 16 if legend == "upper right" else bottom - 10 - 18 * len(series),
        x_ticks=[{"position": round(x_axis(tick), 1), "label": _label(tick)} for tick in x_axis.ticks],
        y_ticks=[{"position": round(y_axis(tick), 1), "label": _label(tick)} for tick in y_axis.ticks],
    )


def panels(panels, title, x_label, command, x_log=False, note=None, width=640, panel_height=300):
    """Panels over one x axis, stacked in one SVG. Each panel is a dict with y_label, y_log, legend (upper right,
    upper left, lower right or lower left) and series of (label, x, y, style), where style is line, points, dashed
    or ring. XML comments must not hold a double hyphen, so the opening comment names the command without its
    options, and the description and the footer give it whole."""
    left, right, top = 70, width - 20, 34
    gap, footer = 44, 60 + (16 if note else 0)
    height = top + len(panels) * panel_height + (len(panels) - 1) * gap + footer
    every_x = [np.asarray(x, dtype=float) for panel in panels for _, x, _, _ in panel["series"]]
    x_axis = Axis(np.concatenate(every_x), x_log, left, right)
    rendered = []
    for index, panel in enumerate(panels):
        panel_top = top + index * (panel_height + gap)
        panel_bottom = panel_top + panel_height
        every_y = [np.asarray(y, dtype=float) for _, _, y, _ in panel["series"]]
        y_axis = Axis(np.concatenate(every_y), panel.get("y_log", False), panel_bottom, panel_top)
        series = []
        for number, (label, xs, ys, style) in enumerate(panel["series"]):
            if style not in ("line", "points", "dashed", "ring"):
                raise ValueError(f"unknown series style {style!r}")
            inside = [(round(x_axis(x), 1), round(y_axis(y), 1)) for x, y in zip(xs, ys)
                      if x_axis.inside(x) and y_axis.inside(y)]
            color = "#000000" if style == "ring" else COLORS[number % len(COLORS)]
            series.append({"label": label, "style": style, "color": color, "points": inside,
                           "polyline": " ".join(f"{x},{y}" for x, y in inside)})
        legend = panel.get("legend", "upper right")
        legend_x = left + 12 if legend.endswith("left") else right - 190
        legend_y = panel_top + 16 if legend.startswith("upper") else panel_bottom - 10 - 18 * (len(series) - 1)
        rendered.append({
            "legend_x": legend_x, "legend_y": legend_y, "top": panel_top, "bottom": panel_bottom, "y_label": panel["y_label"], "series": series,
            "y_ticks": [{"position": round(y_axis(tick), 1), "label": _label(tick)} for tick in y_axis.ticks],
        })
    return TEMPLATES.get_template("panels.svg.j2").render(
        width=width, height=height, left=left, right=right, title=title, x_label=x_label, command=command,
        note=note, panels=rendered,
        x_ticks=[{"position": round(x_axis(tick), 1), "label": _label(tick)} for tick in x_axis.ticks],
    )
