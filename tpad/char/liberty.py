# ------------------------------------------------------------------
# liberty.py    Liberty text of the characterised cells
# ------------------------------------------------------------------

from liberty.types import Attribute, EscapedString, Group

from tpad.char.arcs import when_text
from tpad.char.flop import flop_inputs, flop_output, flop_when, output_level
from tpad.char.search import CONSTRAINTS, pin_of


def number(value):
    return f"{value:.6g}"


def row_text(values):
    return EscapedString(", ".join(number(value) for value in values))


def table_group(kind, template, slews, loads, values, scale):
    """A table over slews and loads, or over slews alone when loads is None."""
    group = Group(kind, [template])
    group.attributes.append(Attribute("index_1", [f'"{", ".join(number(s * 1e9) for s in slews)}"']))
    if loads is None:
        group.attributes.append(Attribute("values", [row_text(values[:, 0] * scale)]))
        return group
    group.attributes.append(Attribute("index_2", [f'"{", ".join(number(c * 1e12) for c in loads)}"']))
    group.attributes.append(Attribute("values", [row_text(row * scale) for row in values]))
    return group


def library_name(library, corner):
    volts = f"{corner.vdd:.2f}".replace(".", "p")
    temp = f"{corner.temp:g}".replace("-", "m")
    return f"{library.name}_{corner.name}_{volts}V_{temp}C"


def library_group(library, corner, cells, results):
    name = library_name(library, corner)
    quoted = lambda text: f'"{text}"'
    attributes = [
        ("delay_model", "table_lookup"),
        ("time_unit", quoted("1ns")),
        ("voltage_unit", quoted("1V")),
        ("current_unit", quoted("1uA")),
        ("pulling_resistance_unit", quoted("1kohm")),
        ("leakage_power_unit", quoted("1pW")),
        ("input_threshold_pct_rise", number(library.input_pct)),
        ("input_threshold_pct_fall", number(library.input_pct)),
        ("output_threshold_pct_rise", number(library.output_pct)),
        ("output_threshold_pct_fall", number(library.output_pct)),
        ("slew_lower_threshold_pct_rise", number(library.slew_low_pct)),
        ("slew_lower_threshold_pct_fall", number(library.slew_low_pct)),
        ("slew_upper_threshold_pct_rise", number(library.slew_high_pct)),
        ("slew_upper_threshold_pct_fall", number(library.slew_high_pct)),
        ("slew_derate_from_library", "1"),
        ("nom_process", "1"),
        ("nom_temperature", number(corner.temp)),
        ("nom_voltage", number(corner.vdd)),
        ("default_operating_conditions", name),
    ]
    group = Group("library", [name], [Attribute(key, value) for key, value in attributes])
    group.attributes.insert(6, Attribute("capacitive_load_unit", ["1", "pf"]))
    group.attributes.append(Attribute("voltage_map", ["VDD", number(corner.vdd)]))
    group.attributes.append(Attribute("voltage_map", ["VSS", "0"]))
    group.groups.append(Group("operating_conditions", [name], [
        Attribute("process", "1"),
        Attribute("temperature", number(corner.temp)),
        Attribute("voltage", number(corner.vdd)),
    ]))

    templates = {}
    for cell in cells:
        if cell.filler:
            continue
        if cell.flop:
            for role in ("clock", "clear"):
                shape = (len(pin_of(cell, role).slews), len(flop_output(cell).loads))
                templates[shape] = f"tp_{shape[0]}x{shape[1]}"
            continue
        for arc, _ in results[cell.name][0]:
            slews = len(cell.pins[arc.source].slews)
            if arc.kind == "three_state_disable":
                templates[(slews,)] = f"tp_{slews}"
            else:
                shape = (slews, len(cell.pins[arc.target].loads))
                templates[shape] = f"tp_{shape[0]}x{shape[1]}"
    for shape, template in sorted(templates.items()):
        kinds = ("lu_table_template",) if len(shape) == 1 else ("lu_table_template", "power_lut_template")
        for kind in kinds:
            entry = Group(kind, [template], [
                Attribute("variable_1", "input_transition_time" if kind == "power_lut_template" else "input_net_transition"),
            ])
            if len(shape) == 2:
                entry.attributes.append(Attribute("variable_2", "total_output_net_capacitance"))
            for axis, size in enumerate(shape):
                entry.attributes.append(Attribute(f"index_{axis + 1}", [f'"{", ".join(str(i + 1) for i in range(size))}"']))
            group.groups.append(entry)

    added = {}
    for cell in cells:
        if cell.flop:
            added.update(flop_templates(cell))
    for name, (kind, variables, sizes) in sorted(added.items()):
        group.groups.append(template_group(name, kind, variables, sizes))

    for cell in cells:
        if cell.filler:
            group.groups.append(filler_group(cell))
        elif cell.flop:
            group.groups.append(flop_cell_group(cell, results[cell.name], templates))
        else:
            group.groups.append(cell_group(cell, *results[cell.name], templates))
    return group


def power_pins(cell):
    return [Group("pg_pin", [cell.power], [Attribute("voltage_name", cell.power),
                                           Attribute("pg_type", "primary_power")]),
            Group("pg_pin", [cell.ground], [Attribute("voltage_name", cell.ground),
                                            Attribute("pg_type", "primary_ground")])]


def filler_group(cell):
    """A filler holds no device, so it leaks nothing and is placed by name alone."""
    group = Group("cell", [cell.name], [
        Attribute("area", number(cell.area)),
        Attribute("cell_footprint", '"fill"'),
        Attribute("cell_leakage_power", "0"),
        Attribute("dont_touch", "true"),
        Attribute("dont_use", "true"),
        Attribute("is_filler_cell", "true"),
    ])
    group.groups += power_pins(cell)
    return group


def cell_group(cell, timing, capacitance, leakage, templates):
    group = Group("cell", [cell.name], [Attribute("area", number(cell.area))])
    if cell.pad:
        group.attributes += [Attribute("pad_cell", "true"), Attribute("dont_touch", "true"),
                             Attribute("dont_use", "true")]
    group.groups += power_pins(cell)

    values = [value for _, value in leakage]
    group.attributes.append(Attribute("cell_leakage_power", number(sum(values) / len(values) * 1e12)))
    for state, value in leakage:
        group.groups.append(Group("leakage_power", [], [
            Attribute("when", f'"{when_text(cell, state)}"'),
            Attribute("value", number(value * 1e12)),
            Attribute("related_pg_pin", cell.power),
        ]))

    for pin in cell.pins.values():
        group.groups.append(pin_group(cell, pin, timing, capacitance, templates))
    return group


def pin_group(cell, pin, timing, capacitance, templates):
    group = Group("pin", [pin.name], [Attribute("direction", pin.direction)])
    if pin.is_pad:
        group.attributes.append(Attribute("is_pad", "true"))
    if pin.function:
        group.attributes.append(Attribute("function", f'"{pin.function}"'))
    if pin.three_state:
        group.attributes.append(Attribute("three_state", f'"{pin.three_state}"'))
    group.attributes += [Attribute("related_power_pin", cell.power), Attribute("related_ground_pin", cell.ground)]
    if pin.name in capacitance:
        rise, fall = capacitance[pin.name]["rise"] * 1e12, capacitance[pin.name]["fall"] * 1e12
        group.attributes += [Attribute("capacitance", number(max(rise, fall))),
                             Attribute("rise_capacitance", number(rise)),
                             Attribute("fall_capacitance", number(fall))]
    if pin.loads:
        group.attributes.append(Attribute("max_capacitance", number(pin.loads[-1] * 1e12)))

    for arc, tables in timing:
        if arc.target != pin.name:
            continue
        source = cell.pins[arc.source]
        disable = arc.kind == "three_state_disable"
        template = templates[(len(source.slews),) if disable else (len(source.slews), len(pin.loads))]
        loads = None if disable else pin.loads
        entry = Group("timing", [], [
            Attribute("related_pin", f'"{arc.source}"'),
            Attribute("timing_sense", arc.sense),
            Attribute("timing_type", arc.kind),
        ])
        for kind, key, name, scale in (("rise", "delay", "cell_rise", 1e9), ("rise", "slew", "rise_transition", 1e9),
                                       ("fall", "delay", "cell_fall", 1e9), ("fall", "slew", "fall_transition", 1e9)):
            if kind in tables and key in tables[kind]:
                entry.groups.append(table_group(name, template, source.slews, loads, tables[kind][key], scale))
        group.groups.append(entry)

        if arc.kind == "combinational":
            power = Group("internal_power", [], [Attribute("related_pin", f'"{arc.source}"')])
            for kind, name in (("rise", "rise_power"), ("fall", "fall_power")):
                power.groups.append(table_group(name, template, source.slews, pin.loads, tables[kind]["energy"], 1e12))
            group.groups.append(power)
    return group


def liberty_text(library, corner, cells, results, command):
    banner = "\n".join([
        "/* ------------------------------------------------------------------",
        f"   {library_name(library, corner)}    tp cells at {corner.name}, {corner.vdd:g} V, {corner.temp:g} C",
        "   ------------------------------------------------------------------",
        f"   Generated by tpad.char: {command}",
        "   from ngspice runs on the netlists that signoff extract writes. */",
        "",
    ])
    return banner + str(library_group(library, corner, cells, results)) + "\n"


# ==================================================================
# Flip-flops
# ==================================================================

LIBERTY_TYPES = {"setup": "setup_rising", "hold": "hold_rising", "recovery": "recovery_rising",
                 "removal": "removal_rising", "clock_high": "min_pulse_width", "clock_low": "min_pulse_width",
                 "clear_pulse": "min_pulse_width"}


def flop_templates(cell):
    """Name: (template group, variables, sizes) of each table that a flip-flop adds."""
    found = {}
    for related, constrained in (("clock", "data"), ("clock", "clear")):
        sizes = (len(pin_of(cell, related).constraint_slews), len(pin_of(cell, constrained).constraint_slews))
        found[f"tp_constraint_{sizes[0]}x{sizes[1]}"] = (
            "lu_table_template", ("related_pin_transition", "constrained_pin_transition"), sizes)
    for role in ("clock", "clear"):
        size = len(pin_of(cell, role).constraint_slews)
        found[f"tp_pulse_{size}"] = ("lu_table_template", ("constrained_pin_transition",), (size,))
    for name in flop_inputs(cell):
        size = len(cell.pins[name].slews)
        found[f"tp_power_{size}"] = ("power_lut_template", ("input_transition_time",), (size,))
    return found


def template_group(name, kind, variables, sizes):
    group = Group(kind, [name], [Attribute(f"variable_{axis + 1}", variable)
                                 for axis, variable in enumerate(variables)])
    for axis, size in enumerate(sizes):
        group.attributes.append(Attribute(f"index_{axis + 1}", [f'"{", ".join(str(i + 1) for i in range(size))}"']))
    return group


def constraint_group(kind, template, first, second, values):
    """A constraint table over two slews, or over the first alone when second is None."""
    group = Group(kind, [template])
    group.attributes.append(Attribute("index_1", [f'"{", ".join(number(s * 1e9) for s in first)}"']))
    if second is None:
        group.attributes.append(Attribute("values", [row_text(values[:, 0] * 1e9)]))
        return group
    group.attributes.append(Attribute("index_2", [f'"{", ".join(number(s * 1e9) for s in second)}"']))
    group.attributes.append(Attribute("values", [row_text(row * 1e9) for row in values]))
    return group


def state_when(cell, stored):
    output = flop_output(cell)
    return output.name if output_level(cell, stored) else f"!{output.name}"


def flop_cell_group(cell, figures, templates):
    flop = cell.flop
    group = Group("cell", [cell.name], [Attribute("area", number(cell.area))])
    group.groups += power_pins(cell)

    values = [value for _, _, value in figures["leakage"]]
    group.attributes.append(Attribute("cell_leakage_power", number(sum(values) / len(values) * 1e12)))
    for levels, stored, value in figures["leakage"]:
        group.groups.append(Group("leakage_power", [], [
            Attribute("when", f'"{flop_when(cell, levels, stored)}"'),
            Attribute("value", number(value * 1e12)),
            Attribute("related_pg_pin", cell.power),
        ]))
    group.groups.append(Group("ff", [flop.state, flop.inverted], [
        Attribute("clocked_on", f'"{flop.clock}"'),
        Attribute("next_state", f'"{flop.data}"'),
        Attribute("clear", f'"{flop.clear_text}"'),
    ]))
    for pin in cell.pins.values():
        if pin.direction == "input":
            group.groups.append(flop_input_group(cell, pin, figures))
        else:
            group.groups.append(flop_output_group(cell, pin, figures, templates))
    return group


def flop_input_group(cell, pin, figures):
    flop = cell.flop
    group = Group("pin", [pin.name], [Attribute("direction", "input")])
    if pin.name == flop.clock:
        group.attributes.append(Attribute("clock", "true"))
    group.attributes += [Attribute("related_power_pin", cell.power), Attribute("related_ground_pin", cell.ground)]
    rise, fall = (figures["capacitance"][pin.name][kind] * 1e12 for kind in ("rise", "fall"))
    group.attributes += [Attribute("capacitance", number(max(rise, fall))),
                         Attribute("rise_capacitance", number(rise)),
                         Attribute("fall_capacitance", number(fall))]

    # constraints held by this pin, pulses under its own name
    role = {flop.clock: "clock", flop.data: "data", flop.clear: "clear"}[pin.name]
    tables = figures["constraints"]
    timings = {}
    for kind, (related_role, constrained_role, _) in CONSTRAINTS.items():
        pulse = constrained_role is None
        if (related_role if pulse else constrained_role) != role:
            continue
        related = pin_of(cell, related_role)
        if LIBERTY_TYPES[kind] not in timings:
            timings[LIBERTY_TYPES[kind]] = Group("timing", [], [Attribute("related_pin", f'"{related.name}"'),
                                                               Attribute("timing_type", LIBERTY_TYPES[kind])])
            group.groups.append(timings[LIBERTY_TYPES[kind]])
        timing = timings[LIBERTY_TYPES[kind]]
        for edge in ("rise", "fall"):
            if (kind, edge) not in tables:
                continue
            if pulse:
                template = f"tp_pulse_{len(pin.constraint_slews)}"
                timing.groups.append(constraint_group(f"{edge}_constraint", template, pin.constraint_slews, None,
                                                      tables[(kind, edge)]))
            else:
                template = f"tp_constraint_{len(related.constraint_slews)}x{len(pin.constraint_slews)}"
                timing.groups.append(constraint_group(f"{edge}_constraint", template, related.constraint_slews,
                                                      pin.constraint_slews, tables[(kind, edge)]))

    # energy of the pin's own edges, while the state holds
    when = {flop.clock: f"!{flop.clear}" if flop.clear_level == 0 else flop.clear,
            flop.clear: state_when(cell, 0)}.get(pin.name)
    if pin.name == flop.clock:
        when = (f"({when}) | ({flop.data}&{state_when(cell, 1)}) | (!{flop.data}&{state_when(cell, 0)})")
    power = Group("internal_power", [], [Attribute("when", f'"{when}"')] if when else [])
    for kind, name in (("rise", "rise_power"), ("fall", "fall_power")):
        power.groups.append(table_group(name, f"tp_power_{len(pin.slews)}", pin.slews, None,
                                        figures["energy"][pin.name][kind], 1e12))
    group.groups.append(power)
    return group


def flop_output_group(cell, pin, figures, templates):
    flop = cell.flop
    group = Group("pin", [pin.name], [Attribute("direction", "output"), Attribute("function", f'"{pin.function}"'),
                                      Attribute("related_power_pin", cell.power),
                                      Attribute("related_ground_pin", cell.ground),
                                      Attribute("max_capacitance", number(pin.loads[-1] * 1e12))])
    cleared_rising = output_level(cell, 0) > output_level(cell, 1)
    asserted_rising = bool(flop.clear_level)
    arcs = (("clock", "rising_edge", "non_unate"),
            ("clear", "clear", "positive_unate" if cleared_rising == asserted_rising else "negative_unate"))
    for role, kind, sense in arcs:
        related = pin_of(cell, role)
        tables = figures["timing"][role]
        template = templates[(len(related.slews), len(pin.loads))]
        timing = Group("timing", [], [Attribute("related_pin", f'"{related.name}"'),
                                      Attribute("timing_sense", sense), Attribute("timing_type", kind)])
        for edge, key, name in (("rise", "delay", "cell_rise"), ("rise", "slew", "rise_transition"),
                                ("fall", "delay", "cell_fall"), ("fall", "slew", "fall_transition")):
            if edge in tables:
                timing.groups.append(table_group(name, template, related.slews, pin.loads, tables[edge][key], 1e9))
        group.groups.append(timing)
    for role, _, _ in arcs:
        related = pin_of(cell, role)
        tables = figures["timing"][role]
        template = templates[(len(related.slews), len(pin.loads))]
        power = Group("internal_power", [], [Attribute("related_pin", f'"{related.name}"')])
        for edge, name in (("rise", "rise_power"), ("fall", "fall_power")):
            if edge in tables:
                power.groups.append(table_group(name, template, related.slews, pin.loads, tables[edge]["energy"], 1e12))
        group.groups.append(power)
    return group
