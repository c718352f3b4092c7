"""Passed-one level of nfet_01v8."""
from __future__ import annotations

import ast
import math
import operator
import os
import re

from magtrack.spice import MODELS

DEVICE = "sky130_fd_pr__nfet_01v8"
KBOQ = 8.617087e-5          # Boltzmann constant over q as BSIM4 writes it, V/K
KELVIN = 273.15

# Binned parameters the threshold needs; those BSIM4 takes as 0 when a card omits them;
# those the full threshold and the subthreshold current need, read when the card gives them.
BINNED = ("vth0", "k1", "k2", "kt1", "kt2", "ndep")
BINNED_ZERO = ("kt1l", "phin", "lpeb", "cdscb", "cdscd", "cit", "up", "b0", "b1", "a1", "pdiblcb",
               "fprout", "pdits", "dvtp0", "dwb", "lambda", "vtl", "tvoff", "tnfactor", "teta0", "ud1")
BINNED_FULL = ("k3", "k3b", "w0", "lpe0", "dvt0", "dvt1", "dvt2", "dvt0w", "dvt1w", "dvt2w", "dsub",
               "eta0", "etab", "vbm", "nsd", "nfactor", "cdsc", "voff", "u0", "ua", "ub", "uc", "ud",
               "ute", "ua1", "ub1", "uc1", "lp", "vsat", "at", "a0", "keta", "a2", "xj", "delta",
               "pclm", "pdiblc1", "pdiblc2", "drout", "pscbe1", "pscbe2")

# Card values the card must give, and those with BSIM4's own value when it does not.
CARD = ("toxe", "tnom", "lint", "wint")
CARD_BSIM4 = {"xl": 0.0, "xw": 0.0, "ll": 0.0, "lw": 0.0, "lwl": 0.0, "lln": 1.0, "lwn": 1.0,
              "wl": 0.0, "ww": 0.0, "wwl": 0.0, "wln": 1.0, "wwn": 1.0, "binunit": 1.0, "voffl": 0.0,
              "epsrox": 3.9, "dtox": 0.0, "ados": 1.0, "bdos": 1.0, "mobmod": 0.0, "tempmod": 0.0,
              "mtrlmod": 0.0}

NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*|\.\d+)(e[-+]?\d+)?(meg|mil|[tgkmunpfa])?(?![\w.])", re.I)
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
ASSIGN = re.compile(r"([a-z_][\w.]*)\s*=(?!=)", re.I)
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.Pow: operator.pow}
FUNCTIONS = {"exp": math.exp, "sqrt": math.sqrt, "log": math.log, "ln": math.log, "abs": abs,
             "min": min, "max": max, "pow": math.pow}

# Take a statistical function at its mean: in the kit each one is multiplied by a
# Monte Carlo switch (MC_PR_SWITCH, MC_MM_SWITCH) that every corner section sets to 0.
STATISTICAL = ("agauss", "gauss", "aunif", "unif")


# ---------------------------------------------------------------- reading

def _read(path: str) -> str:
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such model file")
    with open(path) as fh:
        return fh.read()


def _lines(text: str) -> list[str]:
    """Logical SPICE lines: comment lines dropped, inline comments cut, + lines joined."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r";|\s\$\s", raw)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"continuation with no line before it: {raw.strip()}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def _assignments(text: str) -> dict[str, str]:
    # Split NAME = EXPRESSION pairs; an expression runs to the next NAME =.
    marks = list(ASSIGN.finditer(text))
    found = {}
    for mark, after in zip(marks, marks[1:] + [None]):
        end = after.start() if after else len(text)
        found[mark.group(1).lower()] = text[mark.end():end].strip()
    return found


def _section(library: str, process: str) -> tuple[dict, list[str]]:
    """The .param assignments and the included paths of the library's section PROCESS."""
    text = _read(library)
    found = re.search(rf"^\s*\.lib\s+{re.escape(process)}\s*$(.*?)^\s*\.endl\b", text, re.I | re.M | re.S)
    if not found:
        raise ValueError(f"{library}: no section .lib {process}")
    params, includes = {}, []
    for line in _lines(found.group(1)):
        word = line.split()[0].lower()
        if word == ".param":
            params.update(_assignments(line[len(word):]))
        elif word == ".include":
            name = line.split(None, 1)[1].strip().strip("\"'")
            includes.append(os.path.join(os.path.dirname(library), name))
    return params, includes


def _included(includes: list[str], pattern: str, library: str, process: str) -> str:
    hits = [p for p in includes if re.fullmatch(pattern, os.path.basename(p))]
    if len(hits) != 1:
        raise ValueError(f"{library}: section {process} includes {len(hits)} files named {pattern}, not 1")
    return hits[0]


def _globals(path: str) -> tuple[dict, float | None]:
    """The .param assignments of a file outside any subckt, and its .option scale."""
    params, scale, depth = {}, None, 0
    for line in _lines(_read(path)):
        word = line.split()[0].lower()
        if word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1
        elif word == ".param" and depth == 0:
            params.update(_assignments(line[len(word):]))
        elif word in (".option", ".options"):
            found = re.search(r"\bscale\s*=\s*(\S+)", line, re.I)
            if found:
                number = NUMBER.fullmatch(found.group(1))
                if not number:
                    raise ValueError(f"{path}: scale {found.group(1)!r} is not a number")
                scale = _literal(number)
    return params, scale


def _literal(found: re.Match) -> float:
    value = float(found.group(1) + (found.group(2) or ""))
    return value * SUFFIX[found.group(3).lower()] if found.group(3) else value


# ---------------------------------------------------------------- expressions

class _Scope:
    """Parameter expressions, evaluated on demand; earlier tables shadow later ones."""

    def __init__(self, *tables: dict, where: str):
        self.tables, self.where, self.values = tables, where, {}

    def value(self, name: str, stack: tuple = ()) -> float:
        if name in self.values:
            return self.values[name]
        if name in stack:
            raise ValueError(f"{self.where}: parameter {name} depends on itself")
        for table in self.tables:
            if name in table:
                raw = table[name]
                break
        else:
            raise ValueError(f"{self.where}: no parameter {name}")
        value = float(raw) if isinstance(raw, (int, float)) else self.evaluate(raw, stack + (name,))
        self.values[name] = value
        return value

    def evaluate(self, text: str, stack: tuple = ()) -> float:
        # Turn SPICE braces, quotes, suffixes and ^ into a Python expression.
        source = text.replace("{", "(").replace("}", ")").replace("'", " ").replace("^", "**")
        source = NUMBER.sub(lambda m: repr(_literal(m)), source).strip().lower()
        try:
            tree = ast.parse(source, mode="eval")
        except SyntaxError as exc:
            raise ValueError(f"{self.where}: cannot parse {text!r}") from exc
        try:
            return float(self._node(tree.body, text, stack))
        except (ZeroDivisionError, OverflowError, TypeError) as exc:
            raise ValueError(f"{self.where}: {text!r}: {exc}") from exc

    def _node(self, node, text: str, stack: tuple):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return node.value
        if isinstance(node, ast.Name):
            return self.value(node.id, stack)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            operand = self._node(node.operand, text, stack)
            return -operand if isinstance(node.op, ast.USub) else operand
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](self._node(node.left, text, stack),
                                            self._node(node.right, text, stack))
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and not node.keywords:
            args = [self._node(a, text, stack) for a in node.args]
            if node.func.id in STATISTICAL and args:
                return args[0]
            if node.func.id in FUNCTIONS:
                return FUNCTIONS[node.func.id](*args)
            raise ValueError(f"{self.where}: {text!r}: unknown function {node.func.id}")
        raise ValueError(f"{self.where}: {text!r}: cannot evaluate {type(node).__name__}")


# ---------------------------------------------------------------- model

def _subckt(path: str, name: str) -> list[str]:
    lines = _lines(_read(path))
    start = [i for i, line in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(name)}(\s|$)", line, re.I)]
    if len(start) != 1:
        raise ValueError(f"{path}: {len(start)} definitions of subckt {name}, not 1")
    for end in range(start[0] + 1, len(lines)):
        if re.match(r"\.ends\b", lines[end], re.I):
            return lines[start[0]:end]
    raise ValueError(f"{path}: subckt {name} has no .ends")


def _inside(value: float, low: float, high: float) -> bool:
    # Compare within 1e-9 relative: 0.15 um times 1e-6 falls a hair under the 1.5e-7 in the card.
    def near(a, b):
        return abs(a - b) <= 1e-9 * abs(b)
    return (low < value or near(value, low)) and value < high and not near(value, high)


def _binned(scope: _Scope, name: str, card: dict, inverse: tuple) -> float:
    # Bin a parameter: P = P0 + PL/Leff + PW/Weff + PP/(Leff Weff).
    value = scope.evaluate(card[name]) if name in card else 0.0
    for prefix, factor in zip("lwp", inverse):
        if prefix + name in card:
            value += scope.evaluate(card[prefix + name]) * factor
    return value


def model_parameters(process: str, w_um: float, l_um: float, library: str | None = None) -> dict:
    """BSIM4 parameters of nfet_01v8 at corner PROCESS, one finger W x L in um, from its bin."""
    library = library or os.path.expandvars(MODELS)
    params, includes = _section(library, process)

    # Read the corner's offsets, the global functions and the model file that the section includes.
    corner_file = _included(includes, r"parameters_fet_\w+\.spice", library, process)
    global_file = _included(includes, r"models_global\.spice", library, process)
    fet_file = _included(includes, r"models_fet\.spice", library, process)
    corner_params, _ = _globals(corner_file)
    global_params, scale = _globals(global_file)
    if scale is None:
        raise ValueError(f"{global_file}: no .option scale for sizes in um")
    lines = _subckt(fet_file, DEVICE)

    # Collect the subckt's parameters, with the instance's W and L over its defaults.
    header = lines[0].split(None, 2)
    local = _assignments(header[2] if len(header) > 2 else "")
    for line in lines[1:]:
        if line.split()[0].lower() == ".param":
            local.update(_assignments(line.split(None, 1)[1]))
    local.update({"w": float(w_um), "l": float(l_um)})
    where = f"{DEVICE} at {process}, W {w_um} um L {l_um} um"
    scope = _Scope(local, corner_params, global_params, params, where=where)

    # Find the transistor: its model name, delvto and fingers.
    devices = [line for line in lines[1:] if line[0] in "mM"]
    if len(devices) != 1:
        raise ValueError(f"{fet_file}: subckt {DEVICE} holds {len(devices)} transistors, not 1")
    model, instance = devices[0].split()[5].lower(), _assignments(devices[0])
    delvto = scope.evaluate(instance["delvto"]) if "delvto" in instance else 0.0
    fingers = scope.evaluate(instance["nf"]) if "nf" in instance else 1.0

    # Pick the bin: lmin <= L < lmax and wmin <= W < wmax, W per finger.
    length, width = l_um * scale, w_um * scale / fingers
    cards = []
    for line in lines[1:]:
        found = re.match(rf"\.model\s+({re.escape(model)}\.\w+)\s+(\w+)\s+(.*)", line, re.I)
        if found:
            cards.append((found.group(1).lower(), found.group(2).lower(), _assignments(found.group(3))))
    if not cards:
        raise ValueError(f"{fet_file}: no .model {model}.N in subckt {DEVICE}")
    holding = []
    for name, kind, card in cards:
        limits = [scope.evaluate(card[k]) for k in ("lmin", "lmax", "wmin", "wmax")]
        if _inside(length, *limits[:2]) and _inside(width, *limits[2:]):
            holding.append((name, kind, card, limits))
    if len(holding) != 1:
        spans = sorted({(scope.evaluate(c[2]["wmin"]), scope.evaluate(c[2]["wmax"])) for c in cards})
        lengths = sorted({(scope.evaluate(c[2]["lmin"]), scope.evaluate(c[2]["lmax"])) for c in cards})
        raise ValueError(f"{where}: {len(holding)} bins of {model} hold it, not 1; the bins span "
                         f"W {spans[0][0] * 1e6:g}-{spans[-1][1] * 1e6:g} um, "
                         f"L {lengths[0][0] * 1e6:g}-{lengths[-1][1] * 1e6:g} um")
    name, kind, card, limits = holding[0]
    if kind != "nmos" or "level" not in card or scope.evaluate(card["level"]) != 54:
        raise ValueError(f"{where}: {name} is {kind} level {card.get('level')}, not a BSIM4 nmos")
    for key in BINNED:
        if key not in card:
            raise ValueError(f"{where}: {name} gives no {key}; BSIM4 would derive it, this does not")

    # Read the card's values that are not binned.
    found = {"bin": name, "lmin": limits[0], "lmax": limits[1], "wmin": limits[2], "wmax": limits[3],
             "l": length, "w": width, "delvto": delvto}
    for key in CARD:
        if key not in card:
            raise ValueError(f"{where}: {name} gives no {key}")
        found[key] = scope.evaluate(card[key])
    for key, value in CARD_BSIM4.items():
        found[key] = scope.evaluate(card[key]) if key in card else value
    found["toxm"] = scope.evaluate(card["toxm"]) if "toxm" in card else found["toxe"]
    found["toxp"] = scope.evaluate(card["toxp"]) if "toxp" in card else found["toxe"] - found["dtox"]
    if "vfb" in card:
        found["vfb"] = scope.evaluate(card["vfb"])

    # Take the effective length and width as BSIM4 does before binning.
    lnew, wnew = length + found["xl"], width + found["xw"]
    lpow, wpow = lnew ** found["lln"], wnew ** found["lwn"]
    dl = found["lint"] + found["ll"] / lpow + found["lw"] / wpow + found["lwl"] / (lpow * wpow)
    lpow, wpow = lnew ** found["wln"], wnew ** found["wwn"]
    dw = found["wint"] + found["wl"] / lpow + found["ww"] / wpow + found["wwl"] / (lpow * wpow)
    found["leff"], found["weff"] = lnew - 2 * dl, wnew - 2 * dw
    if found["leff"] <= 0 or found["weff"] <= 0:
        raise ValueError(f"{where}: effective length or width <= 0")

    # Bin the parameters; binunit 1 takes the sizes in um.
    unit = 1e-6 if found["binunit"] == 1 else 1.0
    inverse = (unit / found["leff"], unit / found["weff"], unit * unit / (found["leff"] * found["weff"]))
    for key in BINNED + BINNED_ZERO:
        found[key] = _binned(scope, key, card, inverse)
    for key in BINNED_FULL:
        if key in card:
            found[key] = _binned(scope, key, card, inverse)
    return found


# ---------------------------------------------------------------- level

def intrinsic_density(tnom_c: float) -> tuple[float, float]:
    """Vtm0 and ni in cm^-3 at TNOM as BSIM4 takes them."""
    tnom = tnom_c + KELVIN
    vtm0 = KBOQ * tnom
    eg0 = 1.16 - 7.02e-4 * tnom * tnom / (tnom + 1108.0)
    return vtm0, 1.45e10 * (tnom / 300.15) ** 1.5 * math.exp(21.5565981 - eg0 / (2 * vtm0))


def surface_potential(params: dict) -> float:
    """PHIs as BSIM4 takes it, at TNOM: Vtm0 ln(NDEP/ni) + PHIN + 0.4."""
    vtm0, ni = intrinsic_density(params["tnom"])
    if not 0 < params["ndep"] <= 1e20:
        raise ValueError(f"ndep {params['ndep']:g} is not a doping in cm^-3")
    return vtm0 * math.log(params["ndep"] / ni) + params["phin"] + 0.4


def threshold(vsb: float, temp_c: float, params: dict) -> float:
    """BSIM4's long-channel threshold of an nmos with its source VSB above its bulk."""
    phis = surface_potential(params)
    if phis + vsb <= 0:
        raise ValueError(f"PHIs {phis:.3f} V with Vsb {vsb:.3f} V: no square root")

    # Add the body effect; BSIM4 writes -K2ox*Vbs, which is +K2ox*Vsb.
    k1ox = params["k1"] * params["toxe"] / params["toxm"]
    k2ox = params["k2"] * params["toxe"] / params["toxm"]
    body = k1ox * (math.sqrt(phis + vsb) - math.sqrt(phis)) + k2ox * vsb

    # Shift away from TNOM: (KT1 + KT1L/Leff + KT2*Vbs) (T/TNOM - 1).
    ratio = (temp_c + KELVIN) / (params["tnom"] + KELVIN) - 1
    shift = (params["kt1"] + params["kt1l"] / params["leff"] - params["kt2"] * vsb) * ratio
    return params["vth0"] + params["delvto"] + body + shift


def bisect(excess, low: float, high: float) -> float:
    """The root of a rising EXCESS between LOW and HIGH, to 1 nV."""
    while high - low > 1e-9:
        middle = 0.5 * (low + high)
        if excess(middle) < 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def passed_one(vdd: float, temp_c: float, params: dict) -> float:
    """The 1 an nfet passes with drain and gate at VDD: Vout = VDD - Vth(Vsb = Vout)."""
    # Leave out BSIM4's short- and narrow-channel terms: this is the long-channel figure.
    # Vds is not small in a follower passing a 1 (it is about Vth), yet at W 0.65 L 0.15
    # DIBL (ETA0, ETAB) moves Vth by about 10 mV and the roll-off (DVT0) is 0. The pocket
    # terms (LPE0, LPEB) and the narrow-width terms (K3, DVT0W) are not small: there they
    # raise Vth by about 0.16 V. The subthreshold current (VOFF, NFACTOR) is out as well,
    # and it keeps charging a capacitive load past VDD - Vth.
    def excess(vout):
        return vout - (vdd - threshold(vout, temp_c, params))

    # Bisect the excess; it rises with Vout while dVth/dVsb > -1.
    low, high = 0.0, vdd
    if excess(low) >= 0:
        raise ValueError(f"Vth {threshold(0.0, temp_c, params):.3f} V at Vsb 0 is not below VDD {vdd} V")
    if excess(high) <= 0:
        raise ValueError(f"Vth at Vsb {vdd} V is not above 0: no level below VDD")
    return bisect(excess, low, high)


# ---------------------------------------------------------------- full threshold

# Constants as BSIM4 writes them.
EPS0 = 8.85418e-12          # F/m
EPSSI = 1.03594e-10         # F/m
CHARGE = 1.60219e-19        # C
EXP_THRESHOLD = 34.0
MIN_EXP = 1.713908431e-15


def device_constants(params: dict) -> dict:
    """The size-dependent quantities BSIM4 works out once per bin, at TNOM."""
    phi = surface_potential(params)
    vtm0, ni = intrinsic_density(params["tnom"])
    toxe, epsrox, ndep = params["toxe"], params["epsrox"], params["ndep"]
    xdep0 = math.sqrt(2 * EPSSI / (CHARGE * ndep * 1e6)) * math.sqrt(phi)
    return {
        "phi": phi,
        "coxe": epsrox * EPS0 / toxe,
        "xdep0": xdep0,
        "factor1": math.sqrt(EPSSI / (epsrox * EPS0) * toxe),
        "lt0": math.sqrt(EPSSI / (epsrox * EPS0) * toxe * xdep0),
        "vbi": vtm0 * math.log(params["nsd"] * ndep / (ni * ni)),
        "cdep0": math.sqrt(CHARGE * EPSSI * ndep * 1e6 / 2 / phi),
        "litl": math.sqrt(3 * 3.9 / epsrox * params["xj"] * toxe),
        "k1ox": params["k1"] * toxe / params["toxm"],
        "k2ox": params["k2"] * toxe / params["toxm"],
    }


def roll_off(x: float) -> float:
    """BSIM4's theta(x) = exp(x) / (exp(x) - 1)^2, near 1 / (2 cosh x - 2)."""
    if x >= EXP_THRESHOLD:
        return 1.0 / (math.exp(EXP_THRESHOLD) - 2.0)
    rise = math.exp(x)
    return rise / ((rise - 1.0) ** 2 + 2.0 * rise * MIN_EXP)


def effective_body_bias(vbs: float, k1: float, k2: float, phi: float, vbm: float) -> float:
    """BSIM4 Vbseff: Vbs held above VBSC and below 0.95 PHIs, with BSIM4's smoothing."""
    # Set VBSC from K1 and K2, within -30 to -3 V and not above VBM.
    vbsc = min(max(0.9 * (phi - (0.5 * k1 / k2) ** 2), -30.0), -3.0) if k2 < 0 else -30.0
    vbsc = min(vbsc, vbm)

    # Hold reverse bias above VBSC.
    gap = vbs - vbsc - 0.001
    root = math.sqrt(gap * gap - 0.004 * vbsc)
    vbseff = vbsc + 0.5 * (gap + root) if gap >= 0 else vbsc * (1.0 - 0.002 / (root - gap))

    # Hold forward bias below 0.95 PHIs.
    ceiling = 0.95 * phi
    gap = ceiling - vbseff - 0.001
    return ceiling - 0.5 * (gap + math.sqrt(gap * gap + 0.004 * ceiling))


def depletion_width(xdep0: float, phi: float, vbseff: float) -> float:
    # Return BSIM4 Xdep = Xdep0 sqrt(PHIs - Vbseff) / sqrt(PHIs).
    return xdep0 * math.sqrt(phi - vbseff) / math.sqrt(phi)


def characteristic_length(factor1: float, xdep: float, dvt2: float, vbseff: float) -> float:
    # Return BSIM4 lt = factor1 sqrt(Xdep) (1 + DVT2 Vbseff), smoothed below -0.5.
    shift = dvt2 * vbseff
    body = 1.0 + shift if shift >= -0.5 else (1.0 + 3.0 * shift) / (3.0 + 8.0 * shift)
    return factor1 * math.sqrt(xdep) * body


def body_term(k1ox: float, k1: float, k2ox: float, lpeb: float, leff: float, phi: float,
              vbseff: float) -> float:
    # Return BSIM4 Vth body effect:
    # (K1ox sqrt(PHIs - Vbseff) - K1 sqrt(PHIs)) sqrt(1 + LPEB/Leff) - K2ox Vbseff.
    return (k1ox * math.sqrt(phi - vbseff) - k1 * math.sqrt(phi)) * math.sqrt(1 + lpeb / leff) - k2ox * vbseff


def pocket_term(k1ox: float, lpe0: float, leff: float, phi: float) -> float:
    # Return BSIM4 Vth lateral non-uniform doping: K1ox (sqrt(1 + LPE0/Leff) - 1) sqrt(PHIs).
    return k1ox * (math.sqrt(1 + lpe0 / leff) - 1) * math.sqrt(phi)


def short_channel_term(dvt0: float, dvt1: float, leff: float, lt: float, vbi: float, phi: float) -> float:
    # Return BSIM4 Vth short channel, to subtract: DVT0 theta(DVT1 Leff/lt) (Vbi - PHIs).
    return dvt0 * roll_off(dvt1 * leff / lt) * (vbi - phi)


def narrow_short_term(dvt0w: float, dvt1w: float, weff: float, leff: float, ltw: float,
                      vbi: float, phi: float) -> float:
    # Return BSIM4 Vth small-size narrow width, to subtract: DVT0W theta(DVT1W Weff Leff/ltw) (Vbi - PHIs).
    return dvt0w * roll_off(dvt1w * weff * leff / ltw) * (vbi - phi)


def narrow_width_term(k3: float, k3b: float, w0: float, toxe: float, weff: float, phi: float,
                      vbseff: float) -> float:
    # Return BSIM4 Vth narrow width: (K3 + K3B Vbseff) TOXE PHIs / (Weff + W0).
    return (k3 + k3b * vbseff) * toxe * phi / (weff + w0)


def temperature_term(kt1: float, kt1l: float, kt2: float, leff: float, vbseff: float,
                     temp_ratio: float) -> float:
    # Return BSIM4 Vth temperature: (KT1 + KT1L/Leff + KT2 Vbseff) (T/TNOM - 1).
    return (kt1 + kt1l / leff + kt2 * vbseff) * temp_ratio


def dibl_term(eta0: float, etab: float, dsub: float, leff: float, lt0: float, vbseff: float,
              vds: float) -> float:
    # Return BSIM4 Vth DIBL, to subtract: (ETA0 + ETAB Vbseff) theta(DSUB Leff/lt0) Vds, ETA held above 0.
    eta = eta0 + etab * vbseff
    if eta < 1e-4:
        eta = (2e-4 - eta) / (3.0 - 2e4 * eta)
    return eta * roll_off(dsub * leff / lt0) * vds


def _at_temperature(params: dict, temp_c: float) -> dict:
    # Shift ETA0, NFACTOR and VOFF with temperature as BSIM4 4.7 does (TETA0, TNFACTOR, TVOFF).
    tnom, temp = params["tnom"] + KELVIN, temp_c + KELVIN
    return dict(params,
                eta0=params["eta0"] + params["teta0"] * (temp - tnom) / tnom,
                nfactor=params["nfactor"] + params["tnfactor"] * (temp - tnom) / tnom,
                voff=params["voff"] * (1 + params["tvoff"] * (temp - tnom)))


def full_threshold(vsb: float, vds: float, temp_c: float, params: dict) -> dict:
    """BSIM4's threshold with all its terms, source VSB above the bulk and drain VDS above the source.

    Returns the threshold as "vth", each term, and Vbseff, Xdep and theta0 for the swing factor.
    """
    values, device = _at_temperature(params, temp_c), device_constants(params)
    phi, leff, weff = device["phi"], values["leff"], values["weff"]

    # Take the body bias, the depletion width and the two characteristic lengths.
    vbseff = effective_body_bias(-vsb, values["k1"], values["k2"], phi, values["vbm"])
    xdep = depletion_width(device["xdep0"], phi, vbseff)
    lt = characteristic_length(device["factor1"], xdep, values["dvt2"], vbseff)
    ltw = characteristic_length(device["factor1"], xdep, values["dvt2w"], vbseff)

    # Add the terms.
    temp_ratio = (temp_c + KELVIN) / (values["tnom"] + KELVIN) - 1
    terms = {
        "vth0": values["vth0"] + values["delvto"],
        "body": body_term(device["k1ox"], values["k1"], device["k2ox"], values["lpeb"], leff, phi, vbseff),
        "pocket": pocket_term(device["k1ox"], values["lpe0"], leff, phi),
        "short": -short_channel_term(values["dvt0"], values["dvt1"], leff, lt, device["vbi"], phi),
        "narrow_short": -narrow_short_term(values["dvt0w"], values["dvt1w"], weff, leff, ltw, device["vbi"],
                                           phi),
        "narrow": narrow_width_term(values["k3"], values["k3b"], values["w0"], values["toxe"], weff, phi,
                                    vbseff),
        "temperature": temperature_term(values["kt1"], values["kt1l"], values["kt2"], leff, vbseff,
                                        temp_ratio),
        "dibl": -dibl_term(values["eta0"], values["etab"], values["dsub"], leff, device["lt0"], vbseff, vds),
    }
    return dict(terms, vth=sum(terms.values()), vbseff=vbseff, xdep=xdep,
                theta0=roll_off(values["dvt1"] * leff / lt))


# ---------------------------------------------------------------- subthreshold charging

def swing_factor(nfactor: float, cdsc: float, cdscb: float, cdscd: float, cit: float, coxe: float,
                 xdep: float, theta0: float, vbseff: float, vds: float) -> float:
    # Return BSIM4 n = 1 + (NFACTOR EPSSI/Xdep + (CDSC + CDSCB Vbseff + CDSCD Vds) theta0 + CIT) / Coxe.
    excess = (nfactor * EPSSI / xdep + (cdsc + cdscb * vbseff + cdscd * vds) * theta0 + cit) / coxe
    return 1.0 + excess if excess >= -0.5 else (1.0 + 3.0 * excess) / (3.0 + 8.0 * excess)


def mobility(u0temp: float, ua: float, ub: float, uc: float, ud: float, toxe: float, vth: float,
             vbseff: float) -> float:
    # Return BSIM4 ueff, MOBMOD 0, at Vgsteff 0:
    # U0(T) / (1 + (UA + UC Vbseff) 2Vth/TOXE + UB (2Vth/TOXE)^2 + UD (TOXE Vth / (2 sqrt(Vth^2 + 1e-4)))^2).
    field = 2 * vth / toxe
    coulomb = ud * (toxe * vth / (2 * math.sqrt(vth * vth + 1e-4))) ** 2
    degradation = field * (ua + uc * vbseff + ub * field) + coulomb
    if degradation >= -0.8:
        return u0temp / (1 + degradation)
    return u0temp * (7 + 10 * degradation) / (0.6 + degradation)


def centroid_capacitance(toxp: float, epsrox: float, ados: float, bdos: float, vtfbphi2: float) -> float:
    # Return BSIM4 Coxeff at Vgsteff 0: EPSSI Coxp / (EPSSI + Coxp Tcen),
    # Tcen = ADOS 1.9e-9 / (1 + (Vtfbphi2 / (2e8 TOXP))^(0.7 BDOS)).
    coxp = epsrox * EPS0 / toxp
    tcen = ados * 1.9e-9 / (1 + (vtfbphi2 / (2e8 * toxp)) ** (0.7 * bdos))
    return EPSSI * coxp / (EPSSI + coxp * tcen)


def bulk_charge_factor(k1ox: float, k2ox: float, k3b: float, lpeb: float, leff: float, weff: float,
                       w0: float, toxe: float, phi: float, vbseff: float, xj: float, xdep: float,
                       a0: float, b0: float, b1: float, keta: float) -> float:
    # Return BSIM4 Abulk at Vgsteff 0:
    # (1 + F (A0 Leff/(Leff + 2 sqrt(XJ Xdep)) + B0/(Weff + B1))) / (1 + KETA Vbseff),
    # F = K1ox sqrt(1 + LPEB/Leff) / (2 sqrt(PHIs - Vbseff)) + K2ox - K3B TOXE PHIs/(Weff + W0).
    slope = 0.5 * k1ox * math.sqrt(1 + lpeb / leff) / math.sqrt(phi - vbseff) + k2ox \
        - k3b * toxe * phi / (weff + w0)
    abulk = 1 + slope * (a0 * leff / (leff + 2 * math.sqrt(xj * xdep)) + b0 / (weff + b1))
    if abulk < 0.1:
        abulk = (0.2 - abulk) / (3.0 - 20.0 * abulk)
    body = keta * vbseff
    return abulk / (1 + body) if body >= -0.9 else abulk * (17 + 20 * body) / (0.8 + body)


def saturation_voltage(abulk: float, esatl: float, lam: float, vgst2vtm: float) -> float:
    # Return BSIM4 Vdsat with Rds 0: the smaller root of
    # Abulk (1/lambda - 1) V^2 - (Vgst2Vtm (2/lambda - 1) + Abulk EsatL) V + Vgst2Vtm EsatL = 0.
    if lam == 1.0:
        return esatl * vgst2vtm / (abulk * esatl + vgst2vtm)
    square = 2 * abulk * (1 / lam - 1)
    linear = vgst2vtm * (2 / lam - 1) + abulk * esatl
    constant = vgst2vtm * esatl
    return (linear - math.sqrt(linear * linear - 2 * square * constant)) / square


def effective_drain_voltage(vdsat: float, vds: float, delta: float) -> float:
    # Return BSIM4 Vdseff = Vdsat - (Vdsat - Vds - DELTA + sqrt((Vdsat - Vds - DELTA)^2 + 4 DELTA Vdsat)) / 2.
    gap = vdsat - vds - delta
    return min(vdsat - 0.5 * (gap + math.sqrt(gap * gap + 4 * delta * vdsat)), vds)


def dibl_early_voltage(pdiblc1: float, pdiblc2: float, pdiblcb: float, drout: float, leff: float,
                       lt0: float, abulk: float, vdsat: float, vgst2vtm: float, vbseff: float) -> float:
    # Return BSIM4 VADIBL:
    # (Vgst2Vtm - Vgst2Vtm Abulk Vdsat/(Vgst2Vtm + Abulk Vdsat)) / thetaRout / (1 + PDIBLCB Vbseff),
    # thetaRout = PDIBLC1 theta(DROUT Leff/lt0) + PDIBLC2.
    theta_rout = pdiblc1 * roll_off(drout * leff / lt0) + pdiblc2
    vadibl = (vgst2vtm - vgst2vtm * abulk * vdsat / (vgst2vtm + abulk * vdsat)) / theta_rout
    body = pdiblcb * vbseff
    return vadibl / (1 + body) if body >= -0.9 else vadibl * (17 + 20 * body) / (0.8 + body)


def clm_factor(pclm: float, litl: float, leff: float, esat: float, vdsat: float, vasat: float,
               fp: float, beyond: float) -> float:
    # Return BSIM4 CLM: 1 + ln(Va/Vasat)/Cclm, Cclm = FP (Leff + Vdsat/Esat) / (PCLM litl),
    # Va = Vasat + Cclm (Vds - Vdseff).
    if pclm <= MIN_EXP or beyond <= 1e-10:
        return 1.0
    cclm = fp * (leff + vdsat / esat) / (pclm * litl)
    return 1 + math.log((vasat + cclm * beyond) / vasat) / cclm


def scbe_early_voltage(pscbe1: float, pscbe2: float, litl: float, leff: float, beyond: float) -> float:
    # Return BSIM4 VASCBE = Leff exp(PSCBE1 litl/(Vds - Vdseff)) / PSCBE2, the exponential held at exp(34).
    if pscbe2 <= 0 or pscbe1 < 0:
        return math.inf
    return leff * math.exp(min(pscbe1 * litl / max(beyond, 1e-30), EXP_THRESHOLD)) / pscbe2


def subthreshold_prefactor(vsb: float, vds: float, temp_c: float, params: dict,
                           point: dict | None = None) -> dict:
    """I_T of BSIM4's current below threshold, I = I_T exp((Vgs - Vth)/(n vT)), and the factors in it.

    Below threshold BSIM4's Vgsteff falls to vT (Cdep0/Coxe) exp((Vgs - Vth - VOFF')/(n vT)), and the
    drain current is ueff Coxeff (Weff/Leff) Vgsteff Vdseff (1 - Abulk Vdseff/(2 Vgst2Vtm)) /
    (1 + Vdseff/EsatL) times the DIBL, CLM and SCBE output factors; everything but the exponential is
    taken at Vgsteff 0. POINT is full_threshold at the same bias, if already worked out.
    """
    values, device = _at_temperature(params, temp_c), device_constants(params)
    point = point or full_threshold(vsb, vds, temp_c, params)
    phi, leff, vbseff, vth = device["phi"], values["leff"], point["vbseff"], point["vth"]
    temp_ratio = (temp_c + KELVIN) / (values["tnom"] + KELVIN) - 1
    vtm = KBOQ * (temp_c + KELVIN)
    vgst2vtm = 2 * vtm

    # Take the swing factor and the offset VOFF' = VOFF + VOFFL/Leff.
    n = swing_factor(values["nfactor"], values["cdsc"], values["cdscb"], values["cdscd"], values["cit"],
                     device["coxe"], point["xdep"], point["theta0"], vbseff, vds)
    voff = values["voff"] + values["voffl"] / leff

    # Take the mobility and the saturation field at temperature, TEMPMOD 0.
    # BSIM4 reads a U0 above 1 as cm^2/Vs.
    u0 = values["u0"] / 1e4 if values["u0"] > 1 else values["u0"]
    u0temp = u0 * (1 - values["up"] * math.exp(-leff / values["lp"])) * (1 + temp_ratio) ** values["ute"]
    ueff = mobility(u0temp, values["ua"] + values["ua1"] * temp_ratio,
                    values["ub"] + values["ub1"] * temp_ratio, values["uc"] + values["uc1"] * temp_ratio,
                    values["ud"] + values["ud1"] * temp_ratio, values["toxe"], vth, vbseff)
    esat = 2 * (values["vsat"] - values["at"] * temp_ratio) / ueff

    # Take Coxeff. With no VFB on the card BSIM4 sets VFB = VTH0 - PHIs - K1 sqrt(PHIs),
    # so Vtfbphi2 = 4 (VTH0 - VFB - PHIs) = 4 K1 sqrt(PHIs).
    coxeff = centroid_capacitance(values["toxp"], values["epsrox"], values["ados"], values["bdos"],
                                  4 * values["k1"] * math.sqrt(phi))

    # Take Abulk, Vdsat, Vdseff and the drain factor.
    # Leave out RDSW: at these currents it moves Vdsat, and so I_T, by about 0.1 %.
    weff = values["weff"] - 2 * values["dwb"] * (math.sqrt(phi - vbseff) - math.sqrt(phi))
    abulk = bulk_charge_factor(device["k1ox"], device["k2ox"], values["k3b"], values["lpeb"], leff,
                               values["weff"], values["w0"], values["toxe"], phi, vbseff, values["xj"],
                               point["xdep"], values["a0"], values["b0"], values["b1"], values["keta"])
    vdsat = saturation_voltage(abulk, esat * leff, values["a2"], vgst2vtm)
    vdseff = effective_drain_voltage(vdsat, vds, values["delta"])
    drain = vdseff * (1 - abulk * vdseff / (2 * vgst2vtm)) / (1 + vdseff / (esat * leff))

    # Take the output factors, with FP = 1 / (1 + FPROUT sqrt(Leff)/Vgst2Vtm)
    # and Vasat = (EsatL + Vdsat) / (2/A2 - 1).
    beyond = vds - vdseff
    fp = 1 / (1 + values["fprout"] * math.sqrt(leff) / vgst2vtm) if values["fprout"] > 0 else 1.0
    vasat = (esat * leff + vdsat) / (2 / values["a2"] - 1)
    dibl = 1 + beyond / dibl_early_voltage(values["pdiblc1"], values["pdiblc2"], values["pdiblcb"],
                                           values["drout"], leff, device["lt0"], abulk, vdsat, vgst2vtm,
                                           vbseff)
    clm = clm_factor(values["pclm"], device["litl"], leff, esat, vdsat, vasat, fp, beyond)
    scbe = 1 + beyond / scbe_early_voltage(values["pscbe1"], values["pscbe2"], device["litl"], leff, beyond)

    # Multiply out I_T.
    # Leave out poly depletion: at NGATE 1e23 cm^-3 it moves Vgs by tens of microvolts.
    gate = vtm * device["cdep0"] / device["coxe"] * math.exp(-voff / (n * vtm))
    prefactor = ueff * coxeff * weff / leff * gate * drain * dibl * clm * scbe
    return {"prefactor": prefactor, "n": n, "vtm": vtm, "voff": voff, "ueff": ueff, "coxeff": coxeff,
            "abulk": abulk, "vdsat": vdsat, "vdseff": vdseff, "drain": drain, "dibl": dibl, "clm": clm,
            "scbe": scbe}


# Step for dVth/dV in the charging slope m, V.
SLOPE_STEP = 1e-4


def charging_level(vout: float, t_s: float, load_f: float, vdd: float, temp_c: float, params: dict) -> dict:
    """VDD - Vth(V) - n vT ln(C n vT / (m I_T t)) taken at the level V = VOUT, with its parts."""
    # Set the follower's bias: source at VOUT, gate and drain at VDD.
    point = full_threshold(vout, vdd - vout, temp_c, params)
    current = subthreshold_prefactor(vout, vdd - vout, temp_c, params, point)

    # Take m = 1 + dVth/dV; V moves the source, so both Vsb and Vds.
    above = full_threshold(vout + SLOPE_STEP, vdd - vout - SLOPE_STEP, temp_c, params)["vth"]
    below = full_threshold(vout - SLOPE_STEP, vdd - vout + SLOPE_STEP, temp_c, params)["vth"]
    slope = 1 + (above - below) / (2 * SLOPE_STEP)

    # Solve for the level.
    swing = current["n"] * current["vtm"]
    level = vdd - point["vth"] - swing * math.log(load_f * swing / (slope * current["prefactor"] * t_s))
    return dict(current, level=level, vth=point["vth"], slope=slope, vgst=vdd - vout - point["vth"])


def passed_one_at(t_s: float, load_f: float, vdd: float, temp_c: float, params: dict) -> float:
    """The level at time T_S of an nfet's source charging LOAD_F from 0 V, gate and drain at VDD.

    Below threshold the current is I = I_T exp(u/(n vT)), u = VDD - V - Vth(V), and C dV/dt = I.
    Near the level u falls by m = 1 + dVth/dV per volt of V, so d(exp(-u/(n vT)))/dt = m I_T/(C n vT).
    Integrated from the time t0 the device enters subthreshold (u = 0 there):
    exp(-u/(n vT)) = 1 + m I_T (t - t0)/(C n vT). For t >> t0, where the right side is >> 1,
    V = VDD - Vth(V) - n vT ln(C n vT / (m I_T t)); m = 1 gives the first-order form.
    Vth, n, I_T and m are taken at the level, and the implicit form is solved by bisection.
    C is the load alone: the device's own source capacitance is left out.
    """
    if t_s <= 0 or load_f <= 0:
        raise ValueError(f"time {t_s:g} s and load {load_f:g} F must be above 0")
    name = params.get("bin", "the card")
    missing = [key for key in BINNED_FULL if key not in params]
    if missing:
        raise ValueError(f"{name} gives no {', '.join(missing)}; BSIM4 would take its defaults, "
                         f"this does not")

    # Refuse the BSIM4 options this calculation leaves out, rather than give a level without them.
    left_out = {"mobmod": "MOBMOD other than 0", "tempmod": "TEMPMOD other than 0", "mtrlmod": "MTRLMOD",
                "a1": "A1", "dvtp0": "DITS (DVTP0)", "pdits": "DITS (PDITS)", "lambda": "velocity overshoot",
                "vtl": "the source-end velocity limit"}
    for key, what in left_out.items():
        if params[key] != 0:
            raise ValueError(f"{name} sets {key} {params[key]:g}: {what} is left out here")
    if "vfb" in params:
        raise ValueError(f"{name} gives VFB; Coxeff here takes VFB from VTH0")

    # Bisect V - level(V); stop 10 mV short of VDD, where Vds and so I_T fall to 0.
    def excess(vout):
        return vout - charging_level(vout, t_s, load_f, vdd, temp_c, params)["level"]

    low, high = 0.0, vdd - 0.01
    if excess(low) >= 0 or excess(high) <= 0:
        raise ValueError(f"no charging level between 0 and {high:.3f} V at {t_s:g} s")
    level = bisect(excess, low, high)

    # Refuse a level where Vgs - Vth >= VOFF': there BSIM4's current has left its exponential tail.
    found = charging_level(level, t_s, load_f, vdd, temp_c, params)
    if found["vgst"] >= found["voff"]:
        raise ValueError(f"at {t_s:g} s Vgs - Vth is {found['vgst']:.3f} V, not below VOFF' "
                         f"{found['voff']:.3f} V: the device is not in subthreshold")
    return level
