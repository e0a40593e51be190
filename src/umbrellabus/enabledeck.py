from pathlib import Path

from . import spice
from .spice import Deck, number

SETTLE_PER_FARAD = 150e-12 / 1e-15
STEPS_PER_WINDOW = 1000
REST_LIMIT = 0.10
# the state of the internal stack nodes at the enable edge, per arrangement, is the slower of those measured
ENABLE_STATES = ("settled", "reversed", "reclaimed")
CHARACTERISED_STATE = {"close": "reversed", "far": "settled"}
HISTORY_SLEW = 10e-12
HISTORY_DISABLE = 0.01e-9
HISTORY_GAP = 0.01e-9
ENABLE_RELEASE = 0.1e-9
# a history state releases Z later, so that a buffered cell's data inverter has settled before Z floats
HISTORY_RELEASE = 0.3e-9
ENABLE_LEAD = 0.02e-9


class CharacteriseError(Exception):
    pass


NODES = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd", "Z": "zcell"}


def deck_text(setup, cell, title, steps, cload=1e-15, probes=()):
    ports = " ".join(NODES.get(port, port.lower()) for port in cell.ports)
    return spice.render(
        "cell.sp",
        title=title,
        models="\n".join(setup.models),
        netlist=str(Path(cell.netlist).resolve()),
        temp=number(setup.corner.temp),
        vhalf=number(setup.vdd / 2),
        vhysteresis=number(setup.vdd / 20),
        vdd=number(setup.vdd),
        enable=cell.function.enable.lower(),
        cload=number(cload),
        ports=ports,
        cell=cell.name,
        steps="\n".join(steps),
        probes="\n".join(probes),
    )


def edge(high):
    return "rise" if high else "fall"


def window(setup, cell, slew, load):
    ramp = setup.ramp(slew)
    settle = SETTLE_PER_FARAD * load / cell.drive * (1.0 if setup.corner.process != "ss" else 2.0)
    return ramp, 2 * ramp + 0.3e-9 + settle


def externals(total, own):
    return {edge: total - value for edge, value in own.items()}


def internal_energy(setup, supply_integral, external, rising):
    vdd = setup.vdd
    # the branch current of vpwr is negative while it supplies the cell
    charge = -supply_integral
    if rising:
        charge -= external * vdd
    return charge * vdd / setup.header.energy_scale


# the enable deck

def release_time(state):
    return ENABLE_RELEASE if state == "settled" else HISTORY_RELEASE


def enable_state(cell):
    return CHARACTERISED_STATE[cell.arrangement]


def enable_pulses(setup, cell, state, release, start, ramp, stop):
    function = cell.function
    enable_on = setup.level(not function.active_low)
    enable_off = setup.level(function.active_low)
    fast = setup.ramp(HISTORY_SLEW)
    period = number(4 * stop)
    if state == "settled":
        return dict(enable_pulse=f"{number(enable_off)} {number(enable_on)} {number(start)} {number(ramp)} "
                                 f"{number(ramp)} {number(stop)} {period}",
                    turn=number(0.0), fast=number(fast))
    if state not in ENABLE_STATES:
        raise CharacteriseError(f"unknown internal state '{state}' at the enable edge")

    # the driver is enabled from the start, turns off, and its data or the bus turns before the enable edge
    disable = HISTORY_DISABLE
    turn = disable + fast + HISTORY_GAP
    if turn + fast + HISTORY_GAP > release:
        raise CharacteriseError(f"the history of the {state} state does not fit before the release of Z")
    width = start - disable - fast
    return dict(enable_pulse=f"{number(enable_on)} {number(enable_off)} {number(disable)} {number(fast)} "
                             f"{number(ramp)} {number(width)} {period}",
                turn=number(turn), fast=number(fast))


def enable_deck(setup, cell, points, name=None, state=None, edges=(True, False), probe=None, probes=()):
    function = cell.function
    state = state or enable_state(cell)
    enable_edge = edge(not function.active_low)
    steps, expects = [], []
    for index, (slew, total, external) in enumerate(points):
        ramp, span = window(setup, cell, slew, total)
        for z_high in edges:
            tag = f"{index}_{edge(z_high)}"
            release = release_time(state)
            start = release + ENABLE_LEAD
            stop = start + ramp + span
            slew_start, slew_end = setup.slew_points(z_high)
            a_level = setup.level(function.a_for(z_high))
            rest = setup.level(not z_high)
            # reversed: the driver held the bus at its resting level, then its data turned
            # reclaimed: the driver drove the level it drives again, then another driver moved the bus
            a_before = setup.level(function.a_for(not z_high)) if state == "reversed" else a_level
            hold_before = setup.level(z_high) if state == "reclaimed" else rest
            steps.append(spice.render(
                "enable.sp", tag=tag, cload=number(external[edge(z_high)]), vdd=number(setup.vdd),
                a_before=number(a_before), a_level=number(a_level), hold_before=number(hold_before),
                hold_level=number(rest), release=number(release), start=number(start), ramp=number(ramp),
                enable=function.enable.lower(), period=number(4 * stop), tstep=number(ramp / 20),
                tstop=number(stop), tmax=number(span / STEPS_PER_WINDOW),
                input_threshold=number(setup.threshold(f"input_threshold_pct_{enable_edge}")),
                input_edge=enable_edge,
                output_threshold=number(setup.threshold(f"output_threshold_pct_{edge(z_high)}")),
                output_edge=edge(z_high),
                slew_start=number(slew_start), slew_end=number(slew_end), step_limit=setup.step_limit,
                **enable_pulses(setup, cell, state, release, start, ramp, stop)))
            if probe is not None:
                steps.append(probe(tag))
            expects.extend(f"{name}_{tag}" for name in ("rest", "delay", "transition", "supply"))
    title = f"{cell.name} {function.enable} to Z enable at {setup.corner.name}"
    return Deck(name or f"{cell.name}.enable", deck_text(setup, cell, title, steps, probes=probes), expects)


def read_enable(setup, cell, points, values):
    derate = setup.header.slew_derate
    readings = []
    for index, (slew, total, external) in enumerate(points):
        reading = {"rest": 0.0}
        for high in (True, False):
            direction = edge(high)
            tag = f"{index}_{direction}"
            opposite = setup.level(not high)
            rest = abs(values[f"rest_{tag}"] - opposite) / setup.vdd
            if rest > REST_LIMIT:
                raise CharacteriseError(f"{cell.name}: Z lay {100 * rest:.1f} percent of the swing from its rail "
                                        f"at an enable edge (limit {100 * REST_LIMIT:.0f} percent)")
            reading["rest"] = max(reading["rest"], rest)
            reading[f"cell_{direction}"] = values[f"delay_{tag}"]
            reading[f"{direction}_transition"] = values[f"transition_{tag}"] / derate
            reading[f"{direction}_power"] = internal_energy(setup, values[f"supply_{tag}"], external[direction], high)
        readings.append(reading)
    return readings
