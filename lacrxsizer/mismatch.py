import json
import math
from dataclasses import dataclass
from pathlib import Path

from lacrxsizer.kits import KitError, typed_name

DATA = Path(__file__).resolve().parent / 'data'
DEVICES = ('nfet', 'pfet')

# A geometry whose sigma times sqrt(W L) is more than this factor away from the
# fitted coefficient, either way, is not described by the area law, so the fit is
# refused. With three geometries or more, one that is off by 2 always exceeds it.
FACTOR_LIMIT = 1.5
GEOMETRIES = 3  # fewest in a fit


class MismatchError(Exception):
    pass


# AREA LAW

@dataclass(frozen=True)
class Fit:
    coefficient: float  # sigma times sqrt(W L), in the unit of the sigmas times um
    residuals: tuple  # relative, one per geometry


def fit(areas, sigmas):
    """Coefficient A of sigma = A / sqrt(W L), fitted on the logarithm so that every geometry weighs the same."""
    areas = [float(area) for area in areas]
    sigmas = [float(sigma) for sigma in sigmas]
    if len(areas) != len(sigmas):
        raise MismatchError(f'{len(areas)} areas and {len(sigmas)} sigmas')
    if len(areas) < GEOMETRIES:
        raise MismatchError(f'an area law needs at least {GEOMETRIES} geometries, got {len(areas)}')
    for area, sigma in zip(areas, sigmas):
        if not (math.isfinite(area) and area > 0 and math.isfinite(sigma) and sigma > 0):
            raise MismatchError(f'area {area:g} um2 with sigma {sigma:g}: both must be positive and finite')
    products = [sigma * math.sqrt(area) for area, sigma in zip(areas, sigmas)]
    coefficient = math.exp(sum(math.log(product) for product in products) / len(products))
    return Fit(coefficient, tuple(product / coefficient - 1 for product in products))


def judge(result, what, areas):
    distances = [abs(math.log1p(residual)) for residual in result.residuals]
    worst = max(range(len(distances)), key=distances.__getitem__)
    if distances[worst] > math.log(FACTOR_LIMIT):
        raise MismatchError(f'{what}: the geometry of {areas[worst]:g} um2 is {result.residuals[worst] * 100:+.1f} % '
                            f'off the area law, beyond a factor of {FACTOR_LIMIT:g} either way')
    return result


# COEFFICIENTS

@dataclass(frozen=True)
class Coefficients:
    a_vt: float  # V um, sigma of the threshold difference of a pair
    a_beta: float  # relative, um, sigma of the current-factor difference of a pair
    path: Path
    beta_drawn: bool  # False where the kit draws the threshold only and a_beta is its by-product

    def sigma_vt(self, w, l):
        return self.a_vt / math.sqrt(w * l)

    def sigma_beta(self, w, l):
        return self.a_beta / math.sqrt(w * l)


def path_for(kit, folder=None):
    return Path(folder or DATA) / f'mismatch-{kit}.json'


def coefficients(kit, folder=None):
    """Pelgrom coefficients of the kit's nfet and pfet from the committed Monte Carlo file."""
    try:
        typed = typed_name(kit)
    except KitError as error:
        raise MismatchError(str(error)) from None
    path = path_for(typed, folder)
    remedy = f'make it with: python3 tools/mismatch.py --kit {typed}'
    try:
        data = json.loads(path.read_text(encoding='utf-8'))
    except FileNotFoundError:
        raise MismatchError(f'mismatch file {path} not found; {remedy}') from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise MismatchError(f'mismatch file {path} cannot be read ({error}); {remedy}') from None

    devices = data.get('devices') if isinstance(data, dict) else None
    if not isinstance(devices, dict):
        raise MismatchError(f'mismatch file {path} has no devices object; {remedy}')
    if data.get('kit') != typed:
        raise MismatchError(f'mismatch file {path} is for kit {data.get("kit")!r}, not {typed}; {remedy}')
    drawn = data.get('current_factor_drawn')
    if not isinstance(drawn, bool):
        raise MismatchError(f'mismatch file {path} does not say whether the current factor is drawn '
                            f'(current_factor_drawn is {drawn!r}); {remedy}')
    found = {}
    for name in DEVICES:
        device = devices.get(name)
        if not isinstance(device, dict):
            raise MismatchError(f'mismatch file {path} has no device {name}; {remedy}')
        values = []
        for key in ('a_vt_mv_um', 'a_beta_pct_um'):
            value = device.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not (math.isfinite(value)
                                                                                     and value > 0):
                raise MismatchError(f'mismatch file {path}: {name} {key} is {value!r}, not a positive number; '
                                    f'{remedy}')
            values.append(float(value))
        found[name] = Coefficients(a_vt=values[0] * 1e-3, a_beta=values[1] * 1e-2, path=path, beta_drawn=drawn)
    return found
