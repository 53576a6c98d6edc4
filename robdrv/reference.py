"""g_m reference check at the DC point."""

# The reference is designed for 5.37 uA or more over the corners and
# crossings (8.35 uA at tt), because a constant-g_m reference scales its
# current with mobility and R_S. Its zero-current state reads nanoamperes.
LOWEST_DESIGN_UA = 5.37
MINIMUM_UA = 4.3


def check_lines(instance, name="iref_ua"):
    """ngspice control lines that print the reference current of instance and quit below MINIMUM_UA."""
    return "\n".join([
        f"let {name} = 1e6 * @n.{instance}.xm1.nsg13_lv_nmos[ids]",
        f'echo "{name} = $&{name}"',
        f"if {name} < {MINIMUM_UA}",
        f'  echo "reference current $&{name} uA is below 80% of its lowest design value"',
        "  quit 1",
        "end",
    ])
