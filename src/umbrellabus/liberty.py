import dataclasses
import math
from pathlib import Path

PG_PINS = (
    ("VGND", "primary_ground", "VNB", None),
    ("VNB", "pwell", None, "device_layer"),
    ("VPB", "nwell", None, "device_layer"),
    ("VPWR", "primary_power", "VPB", None),
)

DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
ENERGY_TABLES = ("rise_power", "fall_power")
INDEX_RELATIVE = 1e-9


class LibertyError(Exception):
    pass


def fmt(value):
    return f"{value:.7g}"


def row(values):
    return '"' + ", ".join(fmt(value) for value in values) + '"'


def template_name(kind, table):
    return f"{kind}_{len(table.slews)}x{len(table.loads)}"


def first_index(cell, arc):
    if "domain" not in arc.checks:
        return None
    where = f"{cell}: the {arc.related_pin} {arc.timing_type} arc"
    domain = arc.checks["domain"]
    if not isinstance(domain, dict) or "first_index" not in domain:
        raise LibertyError(f"{where} has a load domain without a first index")
    index = domain["first_index"]
    if isinstance(index, bool) or not isinstance(index, (int, float)) or not math.isfinite(index) or index <= 0:
        raise LibertyError(f"{where} has the load domain first index {index!r}, not a positive finite number")
    return float(index)


def cut(where, table, index):
    if not any(math.isclose(load, index, rel_tol=INDEX_RELATIVE, abs_tol=0) for load in table.loads):
        raise LibertyError(f"{where} has no index_2 load at the first index {fmt(index)}")
    kept = [column for column, load in enumerate(table.loads)
            if load >= index or math.isclose(load, index, rel_tol=INDEX_RELATIVE, abs_tol=0)]
    if len(kept) < 2:
        raise LibertyError(f"{where} has only one load column at and above the first index {fmt(index)}")
    return dataclasses.replace(table, loads=[table.loads[column] for column in kept],
                               values=[[values_row[column] for column in kept] for values_row in table.values])


def arc_tables(cell, arc):
    # every table of an arc with a load domain starts at the same first index
    index = first_index(cell, arc)
    if index is None:
        return arc.tables, arc.energy
    where = f"{cell}: the {arc.related_pin} {arc.timing_type} arc's"
    return ({name: cut(f"{where} {name}", table, index) for name, table in arc.tables.items()},
            {name: cut(f"{where} {name}", table, index) for name, table in arc.energy.items()})


def min_capacitance(model):
    indexes = [index for arc in model.arcs if (index := first_index(model.cell, arc)) is not None]
    return max(indexes) if indexes else None


def templates(models):
    names = {}
    for model in models:
        for arc in model.arcs:
            delay, energy = arc_tables(model.cell, arc)
            for table in delay.values():
                names[template_name("delay", table)] = (len(table.slews), len(table.loads))
            for table in energy.values():
                names[template_name("energy", table)] = (len(table.slews), len(table.loads))
    lines = []
    for name, (rows, columns) in sorted(names.items()):
        group = "lu_table_template" if name.startswith("delay") else "power_lut_template"
        variable_1 = "input_net_transition" if name.startswith("delay") else "input_transition_time"
        lines += [
            f"  {group} ({name}) {{",
            f"    variable_1 : {variable_1};",
            "    variable_2 : total_output_net_capacitance;",
            f"    index_1 ({row(range(1, rows + 1))});",
            f"    index_2 ({row(range(1, columns + 1))});",
            "  }",
        ]
    return lines


def table_lines(name, kind, table, indent):
    pad = " " * indent
    values = table.values
    lines = [f"{pad}{name} ({template_name(kind, table)}) {{",
             f"{pad}  index_1 ({row(table.slews)});",
             f"{pad}  index_2 ({row(table.loads)});"]
    body = [row(values_row) for values_row in values]
    lines.append(f"{pad}  values ({(', ' + chr(92) + chr(10) + pad + '          ').join(body)});")
    lines.append(f"{pad}}}")
    return lines


def cell_lines(model):
    lines = [f"  cell ({model.cell}) {{", f"    area : {fmt(model.area)};"]
    for name, kind, bias, connection in PG_PINS:
        lines.append(f"    pg_pin ({name}) {{")
        lines.append(f"      voltage_name : {name};")
        lines.append(f"      pg_type : {kind};")
        if bias:
            lines.append(f"      related_bias_pin : {bias};")
        if connection:
            lines.append(f"      physical_connection : {connection};")
        lines.append("    }")
    for when, value in sorted(model.leakage["when"].items()):
        lines += ["    leakage_power () {", f"      when : \"{when}\";", f"      value : {fmt(value)};",
                  "      related_pg_pin : VPWR;", "    }"]
    states = model.leakage["when"].values()
    lines.append(f"    cell_leakage_power : {fmt(sum(states) / len(states))};")
    for pin in ("A", model.enable) if model.enable else ("A",):
        capacitance = model.capacitance[pin]
        lines += [f"    pin ({pin}) {{", "      direction : input;",
                  f"      capacitance : {fmt(capacitance['capacitance'])};",
                  f"      rise_capacitance : {fmt(capacitance['rise_capacitance'])};",
                  f"      fall_capacitance : {fmt(capacitance['fall_capacitance'])};",
                  "      related_power_pin : VPWR;", "      related_ground_pin : VGND;", "    }"]
    if model.three_state is None:
        # a plain output drives its load, and its tables index the load outside the cell
        lines += [f"    pin ({model.output}) {{", "      direction : output;",
                  f"      function : \"{model.function}\";", "      related_power_pin : VPWR;",
                  "      related_ground_pin : VGND;"]
    else:
        z = model.capacitance["Z"]
        lines += ["    pin (Z) {", "      direction : output;", f"      function : \"{model.function}\";",
                  f"      three_state : \"{model.three_state}\";",
                  f"      capacitance : {fmt(z['capacitance'])};",
                  f"      rise_capacitance : {fmt(z['rise_capacitance'])};",
                  f"      fall_capacitance : {fmt(z['fall_capacitance'])};",
                  f"      rise_capacitance_range ({fmt(z['rise_capacitance_range'][0])}, "
                  f"{fmt(z['rise_capacitance_range'][1])});",
                  f"      fall_capacitance_range ({fmt(z['fall_capacitance_range'][0])}, "
                  f"{fmt(z['fall_capacitance_range'][1])});",
                  "      related_power_pin : VPWR;", "      related_ground_pin : VGND;"]
    loads = model.arcs[0].tables["cell_rise"].loads
    lines.append(f"      max_capacitance : {fmt(loads[-1])};")
    least = min_capacitance(model)
    if least is not None:
        lines.append(f"      min_capacitance : {fmt(least)};")
    written = [arc_tables(model.cell, arc) for arc in model.arcs]
    for arc, (delay, _) in zip(model.arcs, written):
        lines += ["      timing () {", f"        related_pin : \"{arc.related_pin}\";",
                  f"        timing_type : {arc.timing_type};", f"        timing_sense : {arc.timing_sense};"]
        for name in DELAY_TABLES:
            if name in delay:
                lines += table_lines(name, "delay", delay[name], 8)
            elif arc.timing_type == "three_state_disable" and name.endswith("_transition"):
                # a driver turning off makes no edge of its own, and OpenSTA warns on a disable arc without slews
                lines += [f"        {name} (scalar) {{", '          values ("0");', "        }"]
        lines.append("      }")
    for arc, (_, energy) in zip(model.arcs, written):
        groups = {}
        for name in ENERGY_TABLES:
            if name in energy:
                groups.setdefault(arc.when.get(name), []).append(name)
        for when, names in groups.items():
            lines += ["      internal_power () {", f"        related_pin : \"{arc.related_pin}\";"]
            if when:
                lines.append(f"        when : \"{when}\";")
            for name in names:
                lines += table_lines(name, "energy", energy[name], 8)
            lines.append("      }")
    lines += ["    }", "  }"]
    return lines


def library_text(name, setup, models, notes=()):
    header = setup.header
    corner = setup.corner
    load_value, load_unit = header.capacitive_load_unit
    lines = [f"library ({name}) {{"]
    lines += [f"  /* {note} */" for note in notes]
    lines += [
        "  technology (cmos);",
        "  delay_model : table_lookup;",
        f"  time_unit : \"{header.units['time_unit']}\";",
        f"  voltage_unit : \"{header.units['voltage_unit']}\";",
        f"  current_unit : \"{header.units['current_unit']}\";",
        f"  leakage_power_unit : \"{header.units['leakage_power_unit']}\";",
        f"  pulling_resistance_unit : \"{header.units['pulling_resistance_unit']}\";",
        f"  capacitive_load_unit ({fmt(load_value)}, {load_unit});",
    ]
    for attribute, value in header.thresholds.items():
        lines.append(f"  {attribute} : {fmt(value)};")
    lines += [
        f"  slew_derate_from_library : {fmt(header.slew_derate)};",
        f"  nom_process : {fmt(header.nom_process)};",
        f"  nom_voltage : {fmt(corner.vdd)};",
        f"  nom_temperature : {fmt(corner.temp)};",
        f"  operating_conditions ({corner.name}) {{",
        f"    process : {fmt(header.nom_process)};",
        f"    voltage : {fmt(corner.vdd)};",
        f"    temperature : {fmt(corner.temp)};",
        "  }",
        f"  default_operating_conditions : {corner.name};",
    ]
    for supply, level in (("VGND", 0.0), ("VNB", 0.0), ("VPB", corner.vdd), ("VPWR", corner.vdd)):
        lines.append(f"  voltage_map ({supply}, {fmt(level)});")
    lines += templates(models)
    for model in models:
        lines += cell_lines(model)
    lines.append("}")
    return "\n".join(lines) + "\n"


def write(path, name, setup, models, notes=()):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(library_text(name, setup, models, notes))
    return path
