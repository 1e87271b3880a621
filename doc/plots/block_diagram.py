# ------------------------------------------------------------------------------
# block_diagram.py  Block diagram of the PLL for the datasheet
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
from matplotlib.patches import FancyBboxPatch

VREG_COLOUR  = "#d8e8f8"
VDD_COLOUR   = "#f8e8d0"
BOTH_COLOUR  = "#e4e4e4"
LOGIC_COLOUR = "#dff0d8"

# name: centre x, centre y, width, height, colour, second line
BLOCKS = {
    "kc_pfd":       (2.0, 6.0, 1.6, 0.9, VREG_COLOUR, "TSPC, NOR reset"),
    "kc_pump":      (4.6, 6.0, 2.0, 0.9, BOTH_COLOUR, "Icp, 10 Icp, Cs"),
    "kc_filter":    (7.2, 6.0, 1.6, 0.9, "white", "R, C1, C2"),
    "kc_ring":      (10.0, 6.0, 1.8, 0.9, VREG_COLOUR, "3 stages, 32 bands"),
    "kc_buffer":    (13.0, 6.0, 1.6, 0.9, BOTH_COLOUR, "to 1.8 V"),
    "kc_prescaler": (10.0, 3.8, 1.8, 0.9, VREG_COLOUR, "E-TSPC, divide by 2"),
    "kc_counter":   (6.4, 3.8, 2.0, 0.9, BOTH_COLOUR, "TSPC, 6, 7 or 8"),
    "kc_control":   (2.6, 2.0, 2.2, 0.9, LOGIC_COLOUR, "sequencer, registers"),
    "kc_bias":      (4.6, 8.4, 2.0, 0.9, VDD_COLOUR, "beta multiplier"),
    "kc_regulator": (10.0, 8.4, 2.0, 0.9, VDD_COLOUR, "vreg = 5/6 vdd"),
}

# from, to, label, route through these points
LINKS = [
    ("kc_pfd", "kc_pump", "up, rst", []),
    ("kc_pump", "kc_filter", "vctrl", []),
    ("kc_filter", "kc_ring", "vctrl", []),
    ("kc_ring", "kc_buffer", "outp, outn", []),
    ("kc_ring", "kc_prescaler", "outp, outn", []),
    ("kc_prescaler", "kc_counter", "prescaled", []),
    ("kc_counter", "kc_pfd", "div", [(2.0, 3.8)]),
    ("kc_counter", "kc_control", "div_vdd", [(6.4, 2.0)]),
    ("kc_bias", "kc_pump", "icp_ref, vpreset", []),
    ("kc_bias", "kc_regulator", "vref, ib_reg", []),
    ("kc_regulator", "kc_ring", "vreg to ring, dividers, detector", []),
]


def edge(name, towards):
    x, y, width, height = BLOCKS[name][:4]
    tx, ty = towards
    if abs(tx - x) * height >= abs(ty - y) * width:
        return (x + width / 2 * (1 if tx > x else -1), y)
    return (x, y + height / 2 * (1 if ty > y else -1))


def draw(path):
    figure, axes = plt.subplots(figsize=(11, 6.2))
    axes.set_xlim(0, 15)
    axes.set_ylim(0.7, 9.4)
    axes.axis("off")

    # Blocks
    for name, (x, y, width, height, colour, detail) in BLOCKS.items():
        axes.add_patch(FancyBboxPatch((x - width / 2, y - height / 2), width, height,
                                      boxstyle="round,pad=0.03", facecolor=colour, edgecolor="black"))
        axes.text(x, y + 0.13, name, ha="center", va="center", fontsize=9, fontweight="bold")
        axes.text(x, y - 0.2, detail, ha="center", va="center", fontsize=7)

    # Signals
    for start, stop, label, via in LINKS:
        points = [BLOCKS[start][:2], *via, BLOCKS[stop][:2]]
        begin = edge(start, points[1])
        end = edge(stop, points[-2])
        route = [begin, *via, end]
        for (x0, y0), (x1, y1) in zip(route[:-2], route[1:-1]):
            axes.plot([x0, x1], [y0, y1], color="black", linewidth=1)
        axes.annotate("", xy=end, xytext=route[-2], arrowprops=dict(arrowstyle="->", linewidth=1))
        (x0, y0), (x1, y1) = route[-2], end
        if x0 == x1:
            axes.text(x0 + 0.1, (y0 + y1) / 2, label, ha="left", va="center", fontsize=7, color="#303030")
        else:
            axes.text((x0 + x1) / 2, y0 + 0.15, label, ha="center", va="bottom", fontsize=7, color="#303030")

    # Ports
    axes.annotate("", xy=edge("kc_pfd", (0.3, 6.0)), xytext=(0.3, 6.0), arrowprops=dict(arrowstyle="->"))
    axes.text(0.3, 6.15, "ref\n50 MHz", ha="left", va="bottom", fontsize=8)
    axes.annotate("", xy=(14.7, 6.0), xytext=edge("kc_buffer", (14.7, 6.0)), arrowprops=dict(arrowstyle="->"))
    axes.text(14.7, 6.15, "clk_out", ha="right", va="bottom", fontsize=8)
    axes.annotate("", xy=(2.6, 0.9), xytext=edge("kc_control", (2.6, 0.9)), arrowprops=dict(arrowstyle="->", linestyle="dashed"))
    axes.text(2.75, 1.15, "en, ss, psel, pump_en, preset,\nband, trim, nsel to the analog blocks", ha="left", va="center", fontsize=7)

    # Supply key
    for i, (colour, words) in enumerate([(VREG_COLOUR, "on vreg (1.5 V)"), (VDD_COLOUR, "on vdd (1.8 V)"),
                                         (BOTH_COLOUR, "vreg and vdd"), (LOGIC_COLOUR, "logic, 1.8 V")]):
        axes.add_patch(FancyBboxPatch((11.2, 3.0 - 0.45 * i), 0.4, 0.28, boxstyle="square,pad=0",
                                      facecolor=colour, edgecolor="black"))
        axes.text(11.75, 3.14 - 0.45 * i, words, va="center", fontsize=8)

    figure.tight_layout()
    figure.savefig(path, dpi=110)


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).with_suffix(".png"))
