"""A stand-in tail for behavioural op-amps in the benches' tests."""

# The bench driver finds M5 as a device inside the op-amp with its drain on tail and its gate on
# nbias, and every deck checks that current, so a behavioural op-amp carries a 16 uA source there.
TAIL = """Xtail tail nbias vss vss tail_source
Rtail vdd tail 10k
Rbias nbias vss 1meg
"""

SOURCE = """.subckt tail_source d g s b
Itail d s 16u
.ends tail_source
"""


def with_tail(text):
    """The netlist with the stand-in tail inside its subcircuit opamp, or as it is without one."""
    marker = ".ends opamp"
    if text.count(marker) != 1:
        return text
    return text.replace(marker, TAIL + marker) + SOURCE
