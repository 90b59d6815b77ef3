import ast
import math
import numbers
import re
from dataclasses import dataclass, replace

from lacrxsizer import kits
from lacrxsizer.figures import Figure

PAPER = 'the paper on silicon detectors for receiverless clock injection'

# Junction model of the detector well in each kit. `instance` maps the drawn width
# and length, in netlist units, to the subcircuit's size parameters.
JUNCTIONS = {
    'sky130A': {
        # The kit names this the n-well to isolated p-well diode (its old nwdiode). Outside
        # deep n-well the p-well is the substrate, so this is the n-well to substrate junction.
        'subckt': 'sky130_fd_pr__model__parasitic__diode_pd2nw',
        'file': 'libs.tech/combined/continuous/models_diodes.spice',
        'parameters': ['libs.tech/combined/continuous/parameters_fet_tt.spice',
                       'libs.tech/combined/continuous/models_global.spice'],
        'instance': lambda w, l: {'area': w * l, 'perim': 2 * (w + l)},
    },
    'ihp-sg13g2': {
        # the kit models no plain n-well junction, so the deep n-well one stands in
        'subckt': 'ddnwpsub',
        'file': 'libs.tech/ngspice/models/diodes.lib',
        'parameters': [],
        'instance': lambda w, l: {'w': w, 'l': l},
    },
}

# ngspice's diode parameter names, aliases included
ALIASES = {
    'cj': ('cjo', 'cj0', 'cj'),
    'vj': ('vj', 'pb'),
    'mj': ('m', 'mj'),
    'cjsw': ('cjp', 'cjsw'),
    'vjsw': ('php', 'vjsw'),
    'mjsw': ('mjsw',),
}


@dataclass(frozen=True)
class Term:
    card: str
    side: str  # area or sidewall
    factor: float  # the instance's area or perimeter factor
    coefficient: float  # F per unit of factor at zero bias
    potential: float
    grading: float

    def capacitance(self, bias):
        return self.factor * self.coefficient / (1 + bias / self.potential) ** self.grading


# FIGURES

def capacitance(kit, w, l, bias):
    """The detector capacitance that the benches see: Magic's extraction on SKY130, the junction model on SG13G2."""
    name = kits.typed_name(kit)
    _check_size(w, l)
    _check_bias(bias)
    if name == 'ihp-sg13g2':
        figure = junction(name, w, l, bias)
        return replace(figure, name='C_det', equation=figure.equation.replace('C_junction', 'C_det', 1))

    settings = kits.kit(name)
    coefficient = kits.well_area_cap(name)
    return Figure('C_det', w * l * coefficient, 'F',
                  f'C_det = W L c_A = {w:g} um x {l:g} um x {coefficient * 1e15:g} fF/um2 '
                  f'(no sidewall term, no bias dependence)',
                  f'{settings["pdk"]}/{settings["magic_tech"]}, first extract style, defaultareacap nwell')


def junction(kit, w, l, bias):
    """The kit's junction model of the detector well at a reverse bias in V, at 27 C."""
    # Both kits' cards hold as written at ngspice's 27 C (tnom, or the reference of
    # tlevc=1), so no temperature update is made.
    name = kits.typed_name(kit)
    _check_size(w, l)
    _check_bias(bias)
    terms = junction_terms(name, w, l)
    value = sum(term.capacitance(bias) for term in terms)
    sums = ' + '.join(f'{term.factor:.4g} x {term.coefficient * 1e18:.4g} aF/(1 + V/{term.potential:.4g})'
                      f'^{term.grading:.4g}' for term in terms)

    junction_settings = JUNCTIONS[name]
    pdk = kits.kit(name)['pdk']
    cards = sorted({term.card for term in terms})
    source = (f'{pdk}/{junction_settings["file"]}, subckt {junction_settings["subckt"]}, '
              f'model{"s" if len(cards) > 1 else ""} {" and ".join(cards)}')
    if junction_settings['parameters']:
        source += ', with ' + ' and '.join(f'{pdk}/{path}' for path in junction_settings['parameters'])
    return Figure('C_junction', value, 'F', f'C_junction = {sums}, V = {bias:g} V', source)


def optical_power(current, responsivity):
    """The optical power that gives a photocurrent, P = I_ph / R."""
    if not _real(current) or current < 0:
        raise kits.KitError(f'photocurrent {current!r} A must be zero or positive')
    if not _real(responsivity) or responsivity <= 0:
        raise kits.KitError(f'responsivity {responsivity!r} A/W must be positive')
    return Figure('P', current / responsivity, 'W',
                  f'P = I_ph / R = {current:g} A / {responsivity:g} A/W', f'{PAPER}, Section 3')


def junction_terms(kit, w, l):
    """The depletion terms of the kit's junction subckt for a well of w x l um."""
    name = kits.typed_name(kit)
    _check_size(w, l)
    settings = kits.kit(name)
    junction_settings = JUNCTIONS[name]
    root = kits.pdk_root() / settings['pdk']

    # global parameters
    definitions = {}
    for entry in settings['models']:
        if entry[0] == 'param':
            for key, text in _split(entry[1], 'kits.py')[1].items():
                definitions[key] = Definition(text, f'{settings["pdk"]} kit settings')
    for path in junction_settings['parameters']:
        definitions.update(_read(root / path).parameters)
    scope = Scope(definitions)

    path = root / junction_settings['file']
    netlist = _read(path)
    subckt = netlist.subckts.get(junction_settings['subckt'].lower())
    if subckt is None:
        raise kits.KitError(f'{path} has no subckt {junction_settings["subckt"]}')
    scale = settings['scale']
    sizes = junction_settings['instance'](w * scale, l * scale)
    terms = subckt.terms(sizes, scope, netlist.models)
    if not terms:
        raise kits.KitError(f'{path}: no model card of subckt {subckt.name} carries a junction capacitance')
    return terms


def _real(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


def _check_size(w, l):
    for label, value in (('width', w), ('length', l)):
        if not _real(value) or value <= 0:
            raise kits.KitError(f'detector {label} {value!r} um must be positive')


def _check_bias(bias):
    if not _real(bias) or bias < 0:
        raise kits.KitError(f'detector reverse bias {bias!r} V must be zero or positive')


# NETLIST FILES

@dataclass
class Line:
    where: str
    text: str

    @property
    def keyword(self):
        return self.text.split()[0].lower()


@dataclass(frozen=True)
class Definition:
    text: str
    where: str


class Netlist:
    def __init__(self, path, lines):
        self.parameters = {}
        self.models = {}
        self.subckts = {}
        body = None
        for line in lines:
            keyword = line.keyword
            if keyword == '.subckt':
                if body is not None:
                    raise kits.KitError(f'{line.where}: .subckt inside subckt {body.name}')
                body = Subckt(line)
            elif keyword == '.ends':
                if body is None:
                    raise kits.KitError(f'{line.where}: .ends without .subckt')
                self.subckts[body.name] = body
                body = None
            elif body is not None:
                body.add(line)
            elif keyword in ('.param', '.params'):
                self.parameters.update(_definitions(line))
            elif keyword == '.model':
                self.models.update(_model(line))
        if body is not None:
            raise kits.KitError(f'{path}: subckt {body.name} has no .ends')


class Subckt:
    def __init__(self, line):
        words = line.text.split()
        if len(words) < 2:
            raise kits.KitError(f'{line.where}: .subckt without a name')
        self.name = words[1].lower()
        self.where = line.where
        self.defaults = _definitions(line)
        self.lines = []
        self.models = {}

    def add(self, line):
        if line.keyword in ('.param', '.params'):
            self.defaults.update(_definitions(line))
        elif line.keyword == '.model':
            self.models.update(_model(line))
        else:
            self.lines.append(line)

    def terms(self, sizes, parent, models):
        unknown = [key for key in sizes if key not in self.defaults]
        if unknown:
            raise kits.KitError(f'{self.where}: subckt {self.name} has no parameter {", ".join(unknown)}')
        scope = Scope(self.defaults, parent, sizes)

        found = []
        for line in self._active(scope):
            if line.keyword.startswith('.'):
                raise kits.KitError(f'{line.where}: cannot read {line.keyword} inside subckt {self.name}')
            if line.keyword[0] != 'd':
                # any other element could add capacitance that the sum below misses
                raise kits.KitError(f'{line.where}: element {line.text.split()[0]} in subckt {self.name} '
                                    f'is not a diode')
            found += self._diode(line, scope, {**models, **self.models})
        return found

    def _active(self, scope):
        # .if blocks of the subckt body, each entry (outer on, taken, on)
        stack = []
        kept = []
        for line in self.lines:
            keyword = line.keyword
            on = stack[-1][2] if stack else True
            if keyword == '.if':
                taken = on and _evaluate(line.text[3:], scope, line.where) != 0
                stack.append([on, taken, taken])
            elif keyword == '.elseif':
                if not stack:
                    raise kits.KitError(f'{line.where}: .elseif without .if')
                outer, taken, _ = stack[-1]
                now = outer and not taken and _evaluate(line.text[7:], scope, line.where) != 0
                stack[-1] = [outer, taken or now, now]
            elif keyword == '.else':
                if not stack:
                    raise kits.KitError(f'{line.where}: .else without .if')
                outer, taken, _ = stack[-1]
                stack[-1] = [outer, True, outer and not taken]
            elif keyword == '.endif':
                if not stack:
                    raise kits.KitError(f'{line.where}: .endif without .if')
                stack.pop()
            elif on:
                kept.append(line)
        if stack:
            raise kits.KitError(f'{self.where}: subckt {self.name} has an .if without .endif')
        return kept

    def _diode(self, line, scope, models):
        positional, named = _split(line.text, line.where)
        if len(positional) not in (4, 5):
            raise kits.KitError(f'{line.where}: diode line {line.text!r} does not parse')
        model = positional[3].lower()
        card = models.get(model)
        if card is None:
            raise kits.KitError(f'{line.where}: subckt {self.name} uses model {model}, '
                                f'which {line.where.rsplit(":", 1)[0]} does not define')
        unsupported = [key for key in ('w', 'l', 'lm', 'lp', 'wm', 'wp') if key in named]
        if unsupported:
            raise kits.KitError(f'{line.where}: diode parameters {", ".join(unsupported)} are not read')

        def instance(key, default):
            if key in named:
                return _evaluate(named[key], scope, line.where)
            return default

        # level 3 metal and poly plate terms
        for key in ('lm', 'lp', 'wm', 'wp'):
            if key in card.parameters and card.value(key, scope) != 0:
                raise kits.KitError(f'{card.where}: model {model} has a plate term ({key}), which is not read')

        multiplier = instance('m', 1.0)
        area = instance('area', _evaluate(positional[4], scope, line.where) if len(positional) == 5
                        else card.value('area', scope, 1.0)) * multiplier
        perimeter = instance('pj', instance('perim', card.value('pj', scope, 0.0))) * multiplier

        terms = []
        sides = (('area', area, ('cj', 'vj', 'mj')), ('sidewall', perimeter, ('cjsw', 'vjsw', 'mjsw')))
        for side, factor, keys in sides:
            coefficient = card.value(keys[0], scope, 0.0)
            if coefficient == 0 or factor == 0:
                continue
            potential = card.value(keys[1], scope)
            grading = card.value(keys[2], scope)
            if coefficient < 0 or potential <= 0 or not 0 <= grading < 1:
                raise kits.KitError(f'{card.where}: model {model} has {keys[0]} {coefficient:g}, '
                                    f'{keys[1]} {potential:g} and {keys[2]} {grading:g}, out of range')
            terms.append(Term(model, side, factor, coefficient, potential, grading))
        return terms


class Card:
    def __init__(self, name, parameters, where):
        self.name = name
        self.parameters = parameters
        self.where = where

    def value(self, key, scope, default=None):
        aliases = ALIASES.get(key, (key,))
        names = [name for name in self.parameters if name in aliases]
        if not names:
            if default is None:
                raise kits.KitError(f'{self.where}: model {self.name} gives no {" or ".join(aliases)}')
            return default
        # the last one on the card wins, as in ngspice
        definition = self.parameters[names[-1]]
        return _evaluate(definition.text, scope, definition.where)


def _read(path):
    try:
        text = path.read_text(encoding='utf-8', errors='replace')
    except OSError as error:
        raise kits.KitError(f'cannot read {path}: {error.strerror}') from None

    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        stripped = re.split(r'\s[$;]', raw.strip(), maxsplit=1)[0].strip()
        if not stripped or stripped.startswith('*'):
            continue
        if stripped.startswith('+'):
            if not lines:
                raise kits.KitError(f'{path}:{number}: continuation line with no line to continue')
            lines[-1].text += ' ' + stripped[1:]
        else:
            lines.append(Line(f'{path}:{number}', stripped))
    return Netlist(path, lines)


def _model(line):
    words = line.text.split(None, 3)
    if len(words) < 3:
        raise kits.KitError(f'{line.where}: .model line {line.text!r} does not parse')
    name, kind = words[1].lower(), words[2].lower()
    rest = words[3].strip() if len(words) > 3 else ''
    if kind.startswith('d('):
        kind, rest = 'd', words[2][1:] + ' ' + rest
    if kind != 'd':
        return {}
    if rest.startswith('(') and rest.endswith(')'):
        rest = rest[1:-1]
    positional, named = _split(rest, line.where)
    if positional:
        raise kits.KitError(f'{line.where}: model {name} has stray words {" ".join(positional)}')
    return {name: Card(name, {key: Definition(text, line.where) for key, text in named.items()}, line.where)}


def _definitions(line):
    parts = line.text.split(None, 1)
    _, named = _split(parts[1] if len(parts) > 1 else '', line.where)
    return {key: Definition(value, line.where) for key, value in named.items()}


ASSIGNMENT = re.compile(r'(?<![\w<>!=])([a-z_]\w*)\s*=(?!=)', re.I)


def _split(text, where):
    """The words before the first name=value of a line, and the name=value pairs at the outer level."""
    depth = []
    level = 0
    quoted = False
    for character in text:
        if character == "'":
            quoted = not quoted
        elif not quoted and character in '({':
            level += 1
        elif not quoted and character in ')}':
            level -= 1
        if level < 0:
            break
        depth.append(level + quoted)
    if level or quoted:
        raise kits.KitError(f'{where}: line does not parse, its brackets or quotes do not pair up')
    starts = [match for match in ASSIGNMENT.finditer(text) if depth[match.start()] == 0]
    if not starts:
        return [word for word in text.split() if word.lower() != 'params:'], {}

    positional = [word for word in text[:starts[0].start()].split() if word.lower() != 'params:']
    named = {}
    for match, following in zip(starts, starts[1:] + [None]):
        value = text[match.end():following.start() if following else len(text)].strip()
        if not value:
            raise kits.KitError(f'{where}: {match.group(1)} has no value')
        named[match.group(1).lower()] = value
    return positional, named


# EXPRESSIONS

class Undefined(Exception):
    pass


class NotArithmetic(Exception):
    pass


class Scope:
    def __init__(self, definitions, parent=None, values=None):
        self.definitions = definitions
        self.parent = parent
        self.values = dict(values or {})
        self.pending = set()

    def value(self, name):
        if name in self.values:
            return self.values[name]
        if name not in self.definitions:
            if self.parent is None:
                raise Undefined(name)
            return self.parent.value(name)
        definition = self.definitions[name]
        if name in self.pending:
            raise kits.KitError(f'{definition.where}: {name} depends on itself')
        self.pending.add(name)
        try:
            self.values[name] = _evaluate(definition.text, self, definition.where)
        finally:
            self.pending.discard(name)
        return self.values[name]


SUFFIXES = (('meg', 1e6), ('mil', 25.4e-6), ('t', 1e12), ('g', 1e9), ('k', 1e3), ('m', 1e-3), ('u', 1e-6),
            ('n', 1e-9), ('p', 1e-12), ('f', 1e-15), ('a', 1e-18))
TOKEN = re.compile(r'\s*(?:(?P<number>(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(?P<suffix>[a-z]*)'
                   r'|(?P<name>[a-z_]\w*)|(?P<operator>\*\*|<=|>=|==|!=|[-+*/^(),<>]))', re.I)


def _nominal(*arguments):
    # the Monte Carlo functions give their nominal value outside a Monte Carlo run
    return arguments[0]


FUNCTIONS = {'sqrt': math.sqrt, 'exp': math.exp, 'ln': math.log, 'abs': abs, 'min': min, 'max': max,
             'gauss': _nominal, 'agauss': _nominal}
OPERATORS = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b, ast.Mult: lambda a, b: a * b,
             ast.Div: lambda a, b: a / b, ast.Pow: lambda a, b: a ** b}
COMPARISONS = {ast.Lt: lambda a, b: a < b, ast.LtE: lambda a, b: a <= b, ast.Gt: lambda a, b: a > b,
               ast.GtE: lambda a, b: a >= b, ast.Eq: lambda a, b: a == b, ast.NotEq: lambda a, b: a != b}


def _number(digits, suffix):
    value = float(digits)
    suffix = suffix.lower()
    for letters, factor in SUFFIXES:
        if suffix.startswith(letters):
            return value * factor
    return value


def _python(text):
    # names get a prefix because some SPICE names (is, in) are Python keywords
    text = text.replace('{', '(').replace('}', ')').replace("'", ' ').replace('"', ' ')
    parts = []
    position = 0
    end = len(text.rstrip())
    while position < end:
        match = TOKEN.match(text, position)
        if match is None or match.end() == position:
            return None
        if match.group('number') is not None:
            parts.append(repr(_number(match.group('number'), match.group('suffix'))))
        elif match.group('name') is not None:
            parts.append('n_' + match.group('name').lower())
        else:
            parts.append('**' if match.group('operator') == '^' else match.group('operator'))
        position = match.end()
    return ' '.join(parts)


def _evaluate(text, scope, where):
    source = _python(text)
    try:
        tree = ast.parse(source, mode='eval') if source else None
    except SyntaxError:
        tree = None
    if tree is None:
        raise kits.KitError(f'{where}: {text.strip()!r} does not parse')
    try:
        value = _node(tree.body, scope)
    except Undefined as error:
        raise kits.KitError(f'{where}: {error.args[0]} in {text.strip()!r} is not defined') from None
    except NotArithmetic:
        raise kits.KitError(f'{where}: {text.strip()!r} does not parse') from None
    except (ArithmeticError, ValueError, TypeError) as error:
        raise kits.KitError(f'{where}: {text.strip()!r} does not evaluate ({error})') from None
    if not isinstance(value, float) or not math.isfinite(value):
        raise kits.KitError(f'{where}: {text.strip()!r} gives {value!r}, not a finite real number')
    return value


def _node(node, scope):
    if isinstance(node, ast.Constant) and isinstance(node.value, float):
        return node.value
    if isinstance(node, ast.Name):
        return scope.value(node.id[2:])
    if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
        value = _node(node.operand, scope)
        return -value if isinstance(node.op, ast.USub) else value
    if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
        return float(OPERATORS[type(node.op)](_node(node.left, scope), _node(node.right, scope)))
    if isinstance(node, ast.Compare) and len(node.ops) == 1 and type(node.ops[0]) in COMPARISONS:
        return float(COMPARISONS[type(node.ops[0])](_node(node.left, scope), _node(node.comparators[0], scope)))
    if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and not node.keywords
            and node.func.id[2:] in FUNCTIONS and node.args):
        return float(FUNCTIONS[node.func.id[2:]](*(_node(argument, scope) for argument in node.args)))
    raise NotArithmetic()
