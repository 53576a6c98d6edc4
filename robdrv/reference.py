"""g_m reference check at the DC point, through a replica unit on VBP."""

# The drawn reference is simulated from its extraction, whose devices have no
# schematic names, so the benches read it through a unit outside the driver:
# its PMOS gate on VBP and its NMOS diode-connected, it carries the unit current
# at the unit's own bias and draws no DC current from VBP. The unit current is
# designed for 46.4 uA or more over the corners and crossings (82.3 uA at tt,
# doc/reference.rst). The reference's zero-current state leaves VBP at VDD, and
# the replica then reads nanoamperes.
LOWEST_DESIGN_UA = 46.4
MINIMUM_UA = 37.1


# the unit's devices, as cells/robdrv_unit.sp sizes them
UNIT_NMOS = "sg13_lv_nmos w=5u l=0.2u ng=2"
UNIT_PMOS = "sg13_lv_pmos w=11u l=0.2u ng=2"


def sense_line(vbp, name="sense", supply="vdd"):
    """The replica unit on the VBP node vbp, with its drain and NMOS gate on node <name>.

    It is written with the kit's devices, so that it keeps its device names
    when every block of the driver is extracted, and it draws its current
    through a controlled copy of the supply, so that the supply source's
    current stays the driver's own.
    """
    return "\n".join([
        f"e{name}vdd {name}vdd 0 {supply} 0 1",
        f"x{name}n {name} {name} 0 0 {UNIT_NMOS}",
        f"x{name}p {name} {vbp} {name}vdd {name}vdd {UNIT_PMOS}",
    ])


def current(name="sense"):
    """The replica's drain current in A, as an ngspice expression."""
    return f"abs(@n.x{name}p.nsg13_lv_pmos[ids])"


def check_lines(name="sense", figure="unit_ua"):
    """ngspice control lines that print the replica's current and quit below MINIMUM_UA."""
    return "\n".join([
        f"let {figure} = 1e6 * {current(name)}",
        f'echo "{figure} = $&{figure}"',
        f"if {figure} < {MINIMUM_UA}",
        f'  echo "unit current $&{figure} uA is below 80% of its lowest design value"',
        "  quit 1",
        "end",
    ])
