import re
from dataclasses import dataclass

from . import kit

MAGIC = "magic"
KLAYOUT = "klayout"

# Magic gives lengths in nanometres, the KLayout deck in micrometres.
_NUMBER = re.compile(r"(?<!\w)(?<!\d\.)\d+(?:\.\d+)?(?!\w)(?!\.\d)")


class RuleError(ValueError):
    pass


@dataclass(frozen=True)
class Rule:
    name: str
    value: float
    source: str
    line: int
    label: str
    unit: str = "um"


@dataclass(frozen=True)
class Refused:
    model: str
    w: float
    l_min: float
    l_max: float
    process: str
    message: str


# RULE TABLE

RULES = {rule.name: rule for rule in [
    # Diffusion and wells
    Rule("diff.width", 0.15, MAGIC, 4106, "(diff/tap.1)"),
    Rule("diff.spacing", 0.27, MAGIC, 4117, "(diff/tap.3)"),
    Rule("diff.spacing_klayout", 0.27, KLAYOUT, 327, '"difftap.3"'),
    Rule("ndiff.nwell_spacing", 0.34, MAGIC, 4129, "(diff/tap.9)"),
    Rule("nwell.pdiff_enclosure", 0.18, MAGIC, 4141, "(diff/tap.8)"),
    Rule("nwell.width", 0.84, MAGIC, 4084, "(nwell.1)"),
    Rule("nwell.spacing", 1.27, MAGIC, 4085, "(nwell.2a)"),

    # Poly and gates
    Rule("poly.width", 0.15, MAGIC, 4216, "(poly.1a)"),
    Rule("poly.spacing", 0.21, MAGIC, 4217, "(poly.2)"),
    Rule("poly.diff_spacing", 0.075, MAGIC, 4221, "(poly.4)"),
    Rule("diff.gate_extension", 0.25, MAGIC, 4225, "(poly.7)"),
    Rule("poly.gate_extension", 0.13, MAGIC, 4230, "(poly.8)"),

    # Local interconnect contacts
    Rule("licon.size", 0.17, MAGIC, 4314, "(licon.1)"),
    Rule("licon.spacing", 0.17, MAGIC, 4335, "(licon.2)"),
    Rule("licon.poly_spacing", 0.17, MAGIC, 4339, "(licon.2)"),
    Rule("licon.poly_diff_spacing", 0.19, MAGIC, 4341, "(licon.14)"),
    Rule("licon.poly_pdiff_spacing", 0.235, MAGIC, 4343, "(licon.9 + psdm.5a)"),
    Rule("licon.gate_spacing", 0.05, MAGIC, 4348, "(licon.11)"),
    Rule("licon.diff_enclosure", 0.04, MAGIC, 4361, "(licon.5a)"),
    Rule("licon.diff_enclosure_one", 0.06, MAGIC, 4376, "(licon.5c)"),
    Rule("licon.poly_enclosure", 0.05, MAGIC, 4419, "(licon.8)"),
    Rule("licon.poly_enclosure_one", 0.08, MAGIC, 4421, "(licon.8a)"),
    Rule("licon.npc_spacing", 0.09, KLAYOUT, 452, '"licon.4"'),

    # Implants, threshold and nitride cut
    Rule("sdm.diff_enclosure", 0.125, MAGIC, 842, "templayer baseNSDM"),
    Rule("nsdm.width", 0.38, KLAYOUT, 392, '"nsdm.2"'),
    Rule("nsdm.spacing", 0.38, KLAYOUT, 391, '"nsdm.1"'),
    Rule("psdm.width", 0.38, KLAYOUT, 423, '"psdm.2"'),
    Rule("psdm.spacing", 0.38, KLAYOUT, 422, '"psdm.1"'),
    Rule("hvtp.pfet_enclosure", 0.18, MAGIC, 913, "layer HVTP"),
    Rule("hvtp.width", 0.38, KLAYOUT, 281, '"hvtp.1"'),
    Rule("hvtp.spacing", 0.38, KLAYOUT, 282, '"hvtp.2"'),
    Rule("npc.licon_enclosure", 0.1, MAGIC, 1125, "layer NPC pc"),
    Rule("npc.width", 0.27, KLAYOUT, 372, '"npc.1"'),
    Rule("npc.spacing", 0.27, KLAYOUT, 373, '"npc.2"'),

    # Local interconnect
    Rule("li.width", 0.17, MAGIC, 4432, "(li.1)"),
    Rule("li.spacing", 0.17, MAGIC, 4435, "(li.3)"),
    Rule("li.licon_enclosure_one", 0.08, MAGIC, 4451, "(li.5)"),
    Rule("li.area", 0.0561, MAGIC, 4454, "(li.6)", "um2"),

    # Metal 1 and its contact
    Rule("mcon.size", 0.17, MAGIC, 4464, "(mcon.1)"),
    Rule("mcon.spacing", 0.19, MAGIC, 4465, "(mcon.2)"),
    Rule("met1.width", 0.14, MAGIC, 4473, "(met1.1)"),
    Rule("met1.spacing", 0.14, MAGIC, 4474, "(met1.2)"),
    Rule("met1.area", 0.083, MAGIC, 4475, "(met1.6)", "um2"),
    Rule("met1.mcon_enclosure", 0.03, MAGIC, 4477, "(met1.4)"),
    Rule("met1.mcon_enclosure_one", 0.06, MAGIC, 4479, "(met1.5)"),

    # Via and metal 2
    Rule("via.size", 0.15, KLAYOUT, 592, '"via.1a_a"'),
    Rule("via.spacing", 0.17, KLAYOUT, 596, '"via.2"'),
    Rule("met1.via_enclosure", 0.055, KLAYOUT, 604, '"via.4a"'),
    Rule("met1.via_enclosure_one", 0.085, KLAYOUT, 607, '"via.5a"'),
    Rule("met2.width", 0.14, KLAYOUT, 618, '"m2.1"'),
    Rule("met2.spacing", 0.14, KLAYOUT, 625, '"m2.2"'),
    Rule("met2.area", 0.0676, KLAYOUT, 629, '"m2.6"', "um2"),
    Rule("met2.via_enclosure", 0.055, KLAYOUT, 635, '"m2.4"'),
    Rule("met2.via_enclosure_one", 0.085, KLAYOUT, 638, '"m2.5"'),
]}


# SIZES THAT THE MODELS REFUSE

# One entry for each refused width on the 5 nm grid. All are pfet_01v8_hvt; the ranges are the
# borders found by python3 -m gewatch.devices --sweep --corner tt --corner ss --corner ff.
REFUSED = [
    # ss, narrow devices near the 0.5 um bin border
    Refused("pfet_01v8_hvt", 0.42, 0.425, 0.6, "ss", "fatal BSIM4 parameter error, negative Dsub and Pclm"),
    Refused("pfet_01v8_hvt", 0.425, 0.43, 0.58, "ss", "fatal BSIM4 parameter error, negative Dsub and Pclm"),
    Refused("pfet_01v8_hvt", 0.43, 0.44, 0.565, "ss", "fatal BSIM4 parameter error, negative Dsub and Pclm"),
    Refused("pfet_01v8_hvt", 0.435, 0.45, 0.55, "ss", "fatal BSIM4 parameter error, negative Pclm"),
    Refused("pfet_01v8_hvt", 0.44, 0.46, 0.535, "ss", "fatal BSIM4 parameter error, negative Pclm"),
    Refused("pfet_01v8_hvt", 0.445, 0.47, 0.515, "ss", "fatal BSIM4 parameter error, negative Pclm"),
    Refused("pfet_01v8_hvt", 0.45, 0.48, 0.5, "ss", "fatal BSIM4 parameter error, negative Pclm"),
    Refused("pfet_01v8_hvt", 0.455, 0.49, 0.495, "ss", "fatal BSIM4 parameter error, negative Pclm"),

    # ss, devices just over 1 um wide, in the bin below 0.5 um
    Refused("pfet_01v8_hvt", 1.0, 0.475, 0.495, "ss", "fatal BSIM4 parameter error, negative Pclm"),
    Refused("pfet_01v8_hvt", 1.005, 0.48, 0.495, "ss", "fatal BSIM4 parameter error, negative Pclm"),
    Refused("pfet_01v8_hvt", 1.01, 0.485, 0.495, "ss", "fatal BSIM4 parameter error, negative Pclm"),
    Refused("pfet_01v8_hvt", 1.015, 0.49, 0.495, "ss", "fatal BSIM4 parameter error, negative Pclm"),
    Refused("pfet_01v8_hvt", 1.02, 0.49, 0.495, "ss", "fatal BSIM4 parameter error, negative Pclm"),
    Refused("pfet_01v8_hvt", 1.025, 0.495, 0.495, "ss", "fatal BSIM4 parameter error, negative Pclm"),

    # ff, devices just under 1 um wide, in the bin from 0.5 um
    Refused("pfet_01v8_hvt", 0.945, 0.5, 0.5, "ff", "fatal BSIM4 parameter error, negative Pclm"),
    Refused("pfet_01v8_hvt", 0.95, 0.5, 0.5, "ff", "fatal BSIM4 parameter error, negative Pclm"),
    Refused("pfet_01v8_hvt", 0.955, 0.5, 0.5, "ff", "fatal BSIM4 parameter error, negative Pclm"),
    Refused("pfet_01v8_hvt", 0.96, 0.5, 0.5, "ff", "fatal BSIM4 parameter error, negative Pclm"),
    Refused("pfet_01v8_hvt", 0.965, 0.5, 0.5, "ff", "fatal BSIM4 parameter error, negative Pclm"),
    Refused("pfet_01v8_hvt", 0.97, 0.5, 0.5, "ff", "fatal BSIM4 parameter error, negative Pclm"),
    Refused("pfet_01v8_hvt", 0.975, 0.5, 0.505, "ff", "fatal BSIM4 parameter error, negative Pclm"),
    Refused("pfet_01v8_hvt", 0.98, 0.5, 0.505, "ff", "fatal BSIM4 parameter error, negative Pclm"),
    Refused("pfet_01v8_hvt", 0.985, 0.5, 0.505, "ff", "fatal BSIM4 parameter error, negative Pclm"),
    Refused("pfet_01v8_hvt", 0.99, 0.5, 0.505, "ff", "fatal BSIM4 parameter error, negative Pclm"),
    Refused("pfet_01v8_hvt", 0.995, 0.5, 0.505, "ff", "fatal BSIM4 parameter error, negative Pclm"),
]


def um(name):
    try:
        return RULES[name].value
    except KeyError:
        raise RuleError(f"no rule named {name!r}") from None


def refusal(model, w, l, process):
    for entry in REFUSED:
        if (entry.model == model and abs(entry.w - w) < 1e-6 and entry.process == process
                and entry.l_min - 1e-6 <= l <= entry.l_max + 1e-6):
            return entry
    return None


def refused_anywhere(model, w, l):
    return any(refusal(model, w, l, entry.process) for entry in REFUSED)


# CITATIONS

def source_path(source, root=None):
    if source == MAGIC:
        return kit.magic_tech(root=root)
    if source == KLAYOUT:
        return kit.klayout_drc(root=root)
    raise RuleError(f"unknown rule source {source!r}")


def _numbers(text, source, unit):
    scale = {"um": 1e3, "um2": 1e6}[unit] if source == MAGIC else 1.0
    values = set()
    for token in _NUMBER.findall(text.split("#")[0] if source == MAGIC else text):
        values.add(round(float(token) / scale, 6))
    return values


def _statement(lines, index, source):
    """The cited line with its continuation lines and the lines of its block around it."""
    start = index
    while start > 0 and index - start < 8:
        above = lines[start - 1].rstrip()
        if not above.strip() or above.lstrip().startswith("#"):
            break
        start -= 1
    end = index
    while end + 1 < len(lines) and lines[end].rstrip().endswith("\\"):
        end += 1
    # KLayout names a rule in the output call a few lines below its measurement
    if source == KLAYOUT:
        while end + 1 < len(lines) and end - index < 4 and lines[end + 1].strip():
            end += 1
    return "\n".join(lines[start:end + 1])


def check_citation(rule, root=None, text=None):
    """Raise RuleError unless the cited line holds the rule's value and its name."""
    if text is None:
        text = source_path(rule.source, root).read_text()
    lines = text.splitlines()
    if not 1 <= rule.line <= len(lines):
        raise RuleError(f"{rule.name}: line {rule.line} is beyond the end of the {rule.source} file")
    cited = lines[rule.line - 1]
    if round(rule.value, 6) not in _numbers(cited, rule.source, rule.unit):
        raise RuleError(f"{rule.name}: {rule.value} um is not on {rule.source} line {rule.line}: {cited.strip()}")
    if rule.label not in _statement(lines, rule.line - 1, rule.source):
        raise RuleError(f"{rule.name}: {rule.label} is not at {rule.source} line {rule.line}")
    return cited.strip()
