# ------------------------------------------------------------------------------
# canstack/spice.py
# Subcircuit writer
# ------------------------------------------------------------------------------

MODELS = {
    "nmos": "sg13_lv_nmos",
    "pmos": "sg13_lv_pmos",
    "nmosHV": "sg13_hv_nmos",
    "pmosHV": "sg13_hv_pmos",
}


def number(value):
    """Value in um as a SPICE length, such as '60u' or '0.13u'."""
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return text + "u"


def mos(name, drain, gate, source, bulk, device, width, length, fingers=1, multiplier=1, junctions=None):
    """Kit MOS instance; JUNCTIONS gives ad and as in um2, pd and ps in um, of one instance."""
    if device not in MODELS:
        raise ValueError(f"unknown device {device!r}")
    if width <= 0 or length <= 0 or fingers < 1 or multiplier < 1:
        raise ValueError(f"bad size for {name}: w={width} l={length} ng={fingers} m={multiplier}")
    line = (f"X{name} {drain} {gate} {source} {bulk} {MODELS[device]} "
            f"w={number(width)} l={number(length)} ng={fingers} m={multiplier}")
    if junctions:
        if set(junctions) != {"ad", "as", "pd", "ps"} or min(junctions.values()) <= 0:
            raise ValueError(f"bad junctions for {name}: {junctions}")
        line += (f" ad={area(junctions['ad'])} as={area(junctions['as'])}"
                 f" pd={number(junctions['pd'])} ps={number(junctions['ps'])}")
    return line


def cap_cmim(name, top, bottom, width, length, multiplier=1):
    """Kit MIM capacitor, top plate first; only m multiplies."""
    if width <= 0 or length <= 0 or multiplier < 1:
        raise ValueError(f"bad size for {name}: w={width} l={length} m={multiplier}")
    if not top or not bottom or top == bottom:
        raise ValueError(f"{name} needs two distinct plate nets, not {top!r} and {bottom!r}")
    return f"X{name} {top} {bottom} cap_cmim w={number(width)} l={number(length)} m={multiplier}"


def rppd(name, plus, minus, body, width, length, multiplier=1):
    """Kit p+ poly resistor without bends; BODY is its substrate terminal."""
    if width <= 0 or length <= 0 or multiplier < 1:
        raise ValueError(f"bad size for {name}: w={width} l={length} m={multiplier}")
    if not plus or not minus or not body:
        raise ValueError(f"{name} needs both ends and a body net")
    return f"X{name} {plus} {minus} {body} rppd w={number(width)} l={number(length)} b=0 m={multiplier}"


def area(value):
    """Area in um2 as a SPICE value in square metres, such as '3.8p'."""
    text = f"{value:.5f}".rstrip("0").rstrip(".")
    return text + "p"


def subcircuit(name, ports, lines, comment=None):
    """Text of one .subckt block."""
    if not ports:
        raise ValueError(f"subcircuit {name} has no ports")
    if len(set(ports)) != len(ports):
        raise ValueError(f"subcircuit {name} repeats a port")
    text = []
    if comment:
        text.append(f"* {comment}")
    text.append(f".subckt {name} {' '.join(ports)}")
    text.extend(lines)
    text.append(f".ends {name}")
    return "\n".join(text) + "\n"
