from dataclasses import dataclass, field

import numpy

from .moments import ReduceError, admittance, matrices, transfer

FORMS = ("elmore", "pi", "moments")
# the moments are scaled to picoseconds before the fit, so that its matrix is of order one
TIME = 1e-12


@dataclass
class Pole:
    # a load's response as a sum of first-order terms k / (s - p), in 1/s
    poles: tuple
    residues: tuple
    method: str

    @property
    def weights(self):
        # each term's share of the final value, -k / p
        return tuple(-residue / pole for pole, residue in zip(self.poles, self.residues))

    def step(self, times):
        times = numpy.asarray(times, dtype=float)
        return 1.0 - sum(weight * numpy.exp(pole * times) for pole, weight in zip(self.poles, self.weights))


def single(delay):
    if not delay > 0:
        raise ReduceError(f"an Elmore delay of {delay:g} s")
    return Pole((-1.0 / delay,), (1.0 / delay,), "elmore")


@dataclass
class Elmore:
    total: float
    delays: dict

    def loads(self):
        return {pin: single(delay) for pin, delay in self.delays.items()}


@dataclass
class Pi:
    near: float
    resistance: float
    far: float
    delays: dict

    @property
    def total(self):
        return self.near + self.far

    def loads(self):
        return {pin: single(delay) for pin, delay in self.delays.items()}


@dataclass
class MomentMatched:
    pi: Pi
    fits: dict = field(default_factory=dict)

    def loads(self):
        return dict(self.fits)


@dataclass
class Reduction:
    net: str
    root: str
    elmore: Elmore
    pi: Pi
    moments: MomentMatched
    transfer: dict
    admittance: tuple

    def form(self, name):
        if name not in FORMS:
            raise ReduceError(f"no form {name}; the forms are {', '.join(FORMS)}")
        return getattr(self, name)


def pi_of(y1, y2, y3):
    # O'Brien and Savarino: C2 at the driver, R1, then C1, matching y1, y2 and y3
    if not (y1 > 0 and y2 < 0 and y3 > 0):
        raise ReduceError(f"the admittance moments {y1:g}, {y2:g}, {y3:g} give no pi")
    far = y2 * y2 / y3
    resistance = -y3 * y3 / y2 ** 3
    near = y1 - far
    if near < -1e-9 * y1:
        raise ReduceError(f"the pi's near capacitance comes out at {near:g} F")
    return max(near, 0.0), resistance, far


def two_pole(moments):
    # the [1/2] Pade approximant of m0 + m1 s + m2 s^2 + m3 s^3, as poles and residues, or None where it is not
    # two distinct real stable poles
    m0, m1, m2, m3 = (value / TIME ** power for power, value in enumerate(moments[:4]))
    system = numpy.array([[m1, m0], [m2, m1]])
    if abs(numpy.linalg.det(system)) <= 1e-12 * max(abs(m1 * m1), abs(m0 * m2), 1e-300):
        return None
    b1, b2 = numpy.linalg.solve(system, -numpy.array([m2, m3]))
    a0, a1 = m0, m1 + b1 * m0
    if not (b1 > 0 and b2 > 0):
        return None
    discriminant = b1 * b1 - 4 * b2
    if discriminant <= 0:
        return None
    root = numpy.sqrt(discriminant)
    poles = ((-b1 + root) / (2 * b2), (-b1 - root) / (2 * b2))
    residues = tuple((a0 + a1 * pole) / (b2 * (pole - other)) for pole, other in (poles, poles[::-1]))
    return Pole(tuple(pole / TIME for pole in poles), tuple(residue / TIME for residue in residues), "fit")


def krylov(tree, pins, count=4):
    # a congruence projection onto the first Krylov vectors of the nodes that hold charge, whose poles are real and
    # stable and which matches as many moments as it has vectors
    conductance, capacitance, source = matrices(tree)
    held = numpy.diag(capacitance) > 0
    kept = numpy.flatnonzero(held)
    dropped = numpy.flatnonzero(~held)
    for pin in pins:
        if not held[tree.index(pin) - 1]:
            raise ReduceError(f"the pin {pin} of {tree.net} holds no capacitance, so it has no Krylov form")

    # nodes without capacitance folded into their neighbours
    if len(dropped):
        inner = conductance[numpy.ix_(dropped, dropped)]
        across = conductance[numpy.ix_(kept, dropped)]
        folded = numpy.linalg.solve(inner, numpy.column_stack([across.T, source[dropped]]))
        source = source[kept] - across @ folded[:, -1]
        conductance = conductance[numpy.ix_(kept, kept)] - across @ folded[:, :-1]
        capacitance = capacitance[numpy.ix_(kept, kept)]
    rows = {node: row for row, node in enumerate(kept)}

    count = min(count, len(kept))
    vectors = [numpy.linalg.solve(conductance, source)]
    for _ in range(count - 1):
        vectors.append(numpy.linalg.solve(conductance, capacitance @ vectors[-1] / TIME))
    basis, _ = numpy.linalg.qr(numpy.array(vectors).T)
    reduced_g = basis.T @ conductance @ basis
    reduced_c = basis.T @ capacitance @ basis / TIME
    reduced_b = basis.T @ source
    # Cholesky of C makes the pencil an ordinary symmetric eigenproblem
    try:
        lower = numpy.linalg.cholesky(reduced_c)
    except numpy.linalg.LinAlgError:
        raise ReduceError(f"the Krylov projection of {tree.net} holds no positive capacitance") from None
    inverse = numpy.linalg.inv(lower)
    values, modes = numpy.linalg.eigh(inverse @ reduced_g @ inverse.T)
    if numpy.any(values <= 0):
        raise ReduceError(f"the Krylov projection of {tree.net} gives a pole that is not stable")
    modes = inverse.T @ modes
    found = {}
    for pin in pins:
        output = basis[rows[tree.index(pin) - 1]]
        residues = (output @ modes) * (modes.T @ reduced_b)
        found[pin] = Pole(tuple(-values / TIME), tuple(residues / TIME), "krylov")
    return found


def reduce(tree):
    moments = transfer(tree)
    y = admittance(tree, moments)
    delays = {pin: -moments[1, tree.index(pin)] for pin in tree.pins}
    near, resistance, far = pi_of(y[1], y[2], y[3])
    pi = Pi(near, resistance, far, delays)
    fits, refused = {}, []
    for pin in tree.pins:
        found = two_pole(moments[:, tree.index(pin)])
        if found is None:
            refused.append(pin)
        else:
            fits[pin] = found
    if refused:
        fits.update(krylov(tree, refused))
    return Reduction(tree.net, tree.root, Elmore(y[1], delays), pi, MomentMatched(pi, fits),
                     {pin: tuple(moments[:, tree.index(pin)]) for pin in tree.pins}, tuple(y[1:4]))
