"""Lane timing, codes and deck helpers"""

from dataclasses import dataclass

from . import stimulus

UI = 125.0
QCLK_PERIOD = 500.0
STROBE_PERIOD = 250.0
BITS_PER_BURST = 128
SOURCE_EDGE = stimulus.edge_full_ps(20.0)
DRAM_EDGE = stimulus.edge_full_ps(25.0)
WIRE_FF_PER_UM = 0.20

SUPPLY_RAMP = 200.0
SER4_LATENCY = 560.0    # nibble launch to first bit at dout

# blocks placed by the deck above the leaf cells
PARENTS = ["lvstl_drv", "odt"]

# read equaliser: the boost register's reset value (BOOST_DEFAULT in logic/apb_regs.sv), and
# its outputs' run to the two samplers beside it
BOOST_DEFAULT = 2
CTLE_OUT_UM = 5.0


@dataclass
class Timeline:
    """Event times of one lane run, in ps."""

    lead_nibbles: int = 4
    burst_bits: int = BITS_PER_BURST
    tail_nibbles: int = 2
    nibble_launch: float = 250.0
    turnaround: float = 1000.0
    static_preamble: float = 1000.0
    toggle_cycles: int = 4
    postamble_cycles: int = 4
    gate_hold: float = 1000.0
    static_postamble: float = 1250.0
    settle: float = 500.0

    @property
    def write_start(self):
        return self.nibble_launch + self.lead_nibbles * QCLK_PERIOD

    @property
    def write_end(self):
        return self.write_start + (self.burst_bits // 4 + self.tail_nibbles) * QCLK_PERIOD

    @property
    def oe_fall(self):
        return self.write_end + 250.0

    @property
    def odt_rise(self):
        return self.oe_fall + 250.0

    @property
    def preamble_start(self):
        return self.write_end + self.turnaround

    @property
    def rd_en_rise(self):
        return self.preamble_start + self.static_preamble / 2

    @property
    def toggle_start(self):
        return self.preamble_start + self.static_preamble

    @property
    def read_start(self):
        return self.toggle_start + self.toggle_cycles * STROBE_PERIOD

    @property
    def read_end(self):
        return self.read_start + self.burst_bits * UI

    @property
    def rd_en_fall(self):
        """Gate close: the delayed postamble must reach the retimer first.

        gate_hold covers the longest strobe path delay, 739 ps at code 255 at ss, and one
        strobe period, so rd_en never cuts the delayed strobe at any trained code.
        """
        return self.toggle_end + self.gate_hold

    @property
    def strobe_idle(self):
        """End of the DRAM's static postamble, after which both strobe pads rest low."""
        return self.toggle_end + self.static_postamble

    @property
    def toggle_end(self):
        """Last strobe edge: the postamble toggles push the last nibble out of the retimer."""
        return self.read_end + self.postamble_cycles * STROBE_PERIOD

    @property
    def stop(self):
        return self.rd_en_fall + self.settle


@dataclass
class Codes:
    pu: int
    pd: int
    vref: int
    delay: int
    dcc: int
    boost: int = BOOST_DEFAULT

    def __post_init__(self):
        if not -31 <= self.dcc <= 31:
            raise ValueError(f"duty trim code {self.dcc} is not -31 to 31")
        if self.boost not in range(4):
            raise ValueError(f"boost code {self.boost} is not 0 to 3")


def bits_of(value, width):
    return [(value >> k) & 1 for k in range(width)]


def wire(name, node, length_um):
    return f"C{name} {node} 0 {{{WIRE_FF_PER_UM * length_um:.4g}f*cap_scale*wire_scale}}"


def ctle_lines(prefix, pad, vref, out_p, out_n, enable, vdd_node="vdd", mismatch=None):
    """Read equaliser at the pad with its boost code and enable, and its two output wires.

    The boost bits and the enable are nodes named after the prefix, left to the caller.
    """
    extra = "" if mismatch is None else f" mismatch={mismatch}"
    return [f"X{prefix}ctle {pad} {vref} {prefix}boost0 {prefix}boost1 {enable} {out_p} {out_n} "
            f"{vdd_node} 0 rx_ctle{extra}",
            wire(f"{prefix}wctle_p", out_p, CTLE_OUT_UM), wire(f"{prefix}wctle_n", out_n, CTLE_OUT_UM)]


def header_params(text):
    """The .param values of a corner header."""
    params = {}
    for line in text.splitlines():
        line = line.strip()
        if line.lower().startswith(".param"):
            for item in line.split()[1:]:
                key, _, value = item.partition("=")
                params[key.lower()] = float(value)
        elif line.lower().startswith(".temp"):
            params["temp"] = float(line.split()[1])
    for key in ("vdd", "vddq", "res_scale", "cap_scale"):
        if key not in params:
            raise ValueError(f"corner header has no {key}")
    return params
