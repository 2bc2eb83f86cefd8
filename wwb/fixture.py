"""Bench circuits shared by the command benches."""

BITS = 5
CODES = 1 << BITS

PFET = "sky130_fd_pr__pfet_01v8"
NFET = "sky130_fd_pr__nfet_01v8"
MINIMUM = "l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42"
CLOCK_PULL_UP = "l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26"

# well lump of the array without its cells, 100 pF at 0.60 V and 1.80 V
WELL_LUMP = ("XWELL vwell vdd sky130_fd_pr__model__parasitic__diode_pw2dn "
             "area=1e-6 perim=3.98e5")


def inverter(name, output, source, supply="vdd", pull_up=MINIMUM):
    """Kit inverter that turns a bench source into a driven signal."""
    return [f"X{name}P {output} {source} {supply} {supply} {PFET} {pull_up}",
            f"X{name}N {output} {source} 0 0 {NFET} {MINIMUM}"]


def code_bits(code):
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} is outside 0 to {CODES - 1}")
    return [(code >> bit) & 1 for bit in range(BITS)]


def trim_drivers(code, prefix="tb"):
    """Sources and inverters for TRIM4..0; each source holds the inverse of its bit."""
    lines = []
    for bit, value in enumerate(code_bits(code)):
        level = "0" if value else "{vdd}"
        lines.append(f"V{prefix.upper()}{bit} {prefix}{bit} 0 {level}")
        lines += inverter(f"{prefix.upper()}{bit}", f"t{bit}", f"{prefix}{bit}")
    return lines


def alter_code(code, prefix="tb", vdd_name="vdd_value"):
    """Control lines that set the trim sources to a new code."""
    lines = []
    for bit, value in enumerate(code_bits(code)):
        level = "0" if value else f"$&{vdd_name}"
        lines.append(f"alter v{prefix}{bit} dc = {level}")
    return lines


def clock_and_enable():
    """1 MHz clock with 2 ns edges and EN high, both through kit inverters."""
    lines = ["VCK ck0 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)"]
    lines += inverter("CK", "clk", "ck0", pull_up=CLOCK_PULL_UP)
    lines.append("VEN en0 0 0")
    lines += inverter("EN", "en", "en0")
    return lines


def reference_and_sense(code):
    """Reference at one code and the sense stack, BOOST low and RUN high through kit inverters."""
    lines = trim_drivers(code)
    lines += ["VBST bst0 0 {vdd}"]
    lines += inverter("BS", "boost", "bst0")
    lines += ["VRUN run0 0 0"]
    lines += inverter("RU", "run", "run0")
    lines += ["XREF vdd 0 t4 t3 t2 t1 t0 vref ibn ref_ok wwb_ref",
              "XSENSE vref vtap vwell boost run vdd 0 wwb_sense"]
    return lines


# The operating point of a pre-charged run can leave the start delay counting at the slow
# corner, so that the clamp empties the well at t=0, and it may set the BOOST latch.
REGULATING = [".ic v(xdut.xgate.dly)={vdd}",
              ".ic v(xdut.xgate.boosti)=0 v(xdut.xgate.boostb)={vdd}"]

TOP = "XDUT vdd 0 clk en t4 t3 t2 t1 t0 vwell ready wwb_top"


def generator(held=False):
    """The generator's cells and instance, READY loaded by a minimum inverter.

    held puts benches/wwb_ctrl_held.sp, the logic as it stands in regulation, in place of
    the gate netlist, for the long regulated runs (see that file).
    """
    ctrl = "$ROOT/benches/wwb_ctrl_held.sp" if held else "$ROOT/cells/wwb_ctrl.sp"
    lines = [".include $ROOT/cells/wwb_top.sp", ".include $ROOT/cells/wwb_pump.sp",
             f".include {ctrl}", TOP]
    return lines + inverter("RD", "ready_b", "ready")
ARRAY = ("XARR vdd 0 vwell xarr_wwla xarr_wwlr xarr_rwla xarr_foota xarr_preb xarr_wea "
         "xarr_da\n+ xarr_wer xarr_de xarr_do xarr_rda wwb_array")
