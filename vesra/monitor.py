"""The tuning window that drift tracking holds VTUNE in, set by the monitor's resistor ladder."""

# ladder 2.5k, 1k, 1k, 2.5k from VSS to VDD
VT_LO_SHARE = 5.0 / 14.0
VT_HI_SHARE = 9.0 / 14.0
VMID_SHARE = 0.5


def window(vdd):
    """VT_LO and VT_HI thresholds (V) at a supply of vdd volts."""
    vdd = float(vdd)
    if not 0.3 < vdd < 1.2:
        raise ValueError(f"a supply of {vdd:g} V is outside what the kit runs at")
    return VT_LO_SHARE * vdd, VT_HI_SHARE * vdd


def middle(vdd):
    return VMID_SHARE * float(vdd)
