# Load and swing-reference resistors
from swingport import sim

# Typical rppd of the kit's model card (resistors_mod.lib): sheet resistance,
# width offset and the end resistance rzspec / w, which the model adds once
RPPD_SHEET_OHM = 260.0
RPPD_WIDTH_OFFSET_UM = 0.006
RPPD_END_OHM_UM = 35.0
GRID_UM = 0.01


def rppd_resistance(l_um, w_um):
    if l_um <= 0 or w_um <= 0:
        raise sim.SimError(f"an rppd needs a positive size, not l {l_um} um and w {w_um} um")
    return RPPD_SHEET_OHM * l_um / (w_um + RPPD_WIDTH_OFFSET_UM) + RPPD_END_OHM_UM / w_um


def rppd_length(resistance_ohm, w_um):
    body = resistance_ohm - RPPD_END_OHM_UM / w_um
    if body <= 0:
        raise sim.SimError(f"{resistance_ohm:.0f} ohm is below the ends of an rppd of w {w_um} um")
    return round(body * (w_um + RPPD_WIDTH_OFFSET_UM) / RPPD_SHEET_OHM / GRID_UM) * GRID_UM


def reference_resistance(sizing):
    """The swing reference of CML_BIAS: IREF through it drops dV."""
    return sizing["dv_v"] / sim.reference_current(sizing)


def load_resistance(sizing, nf):
    """One output's rppd of a cell with nf tail fingers, which carries the load's share at the low level."""
    current = nf * sizing["wf_um"] * sizing["j_ma_per_um"] * 1e-3
    return sizing["dv_v"] / (sizing["load"]["resistor_share"] * current)


def load_length(sizing, nf, reference_l_um):
    """The load rppd's length, scaled from the drawn reference so that both keep one ratio at every corner."""
    w = sizing["load"]["resistor_w_um"]
    scale = load_resistance(sizing, nf) / reference_resistance(sizing)
    return rppd_length(scale * rppd_resistance(reference_l_um, w), w)
