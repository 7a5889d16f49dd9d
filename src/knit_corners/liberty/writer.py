from ..cells import group_conditions


def _number(value):
    return f"{value:.10g}"


def _row(values):
    return '"' + ", ".join(_number(value) for value in values) + '"'


def _table(name, template, slews, loads, values, indent):
    pad = " " * indent
    lines = [f'{pad}{name} ("{template}") {{',
             f"{pad}    index_1({_row(slews)});",
             f"{pad}    index_2({_row(loads)});"]
    rows = [_row(row) for row in values]
    lines.append(f"{pad}    values(" + (", \\\n" + pad + "        ").join(rows) + ");")
    lines.append(f"{pad}}}")
    return lines


def table_template(slews, loads):
    return f"del_1_{len(slews)}_{len(loads)}"


def templates(models, header=""):
    """lu_table_template groups for every table size that the cells use and the header lacks."""
    sizes = sorted({(len(arc.slews), len(arc.loads)) for model in models for arc in model.written_arcs})
    lines = []
    for rows, columns in sizes:
        if f'lu_table_template ("del_1_{rows}_{columns}")' in header:
            continue
        lines += [f'    lu_table_template ("del_1_{rows}_{columns}") {{',
                  '        variable_1 : "input_net_transition";',
                  '        variable_2 : "total_output_net_capacitance";',
                  '        index_1("%s");' % ", ".join(str(k + 1) for k in range(rows)),
                  '        index_2("%s");' % ", ".join(str(k + 1) for k in range(columns)),
                  "    }"]
    return lines


def cell_group(model):
    facts = model.facts
    lines = [f'    cell ("{facts.name}") {{']
    for when, power in model.leakage:
        lines += ["        leakage_power () {",
                  f"            value : {_number(power)};",
                  f'            when : "{when}";',
                  "        }"]
    mean = sum(power for _, power in model.leakage) / len(model.leakage)
    lines += [f"        area : {_number(facts.area)};",
              f"        cell_leakage_power : {_number(mean)};"]
    for name, kind, voltage in facts.pg_pins:
        lines += [f'        pg_pin ("{name}") {{',
                  f'            pg_type : "{kind}";',
                  f'            voltage_name : "{voltage}";',
                  "        }"]
    # sg13g2's Liberty has no pg_pin groups, so its pins name no related supplies
    power_pin = next((name for name, kind, _ in facts.pg_pins if kind == "primary_power"), None)
    ground_pin = next((name for name, kind, _ in facts.pg_pins if kind == "primary_ground"), None)
    related = ([f'{{indent}}related_ground_pin : "{ground_pin}";', f'{{indent}}related_power_pin : "{power_pin}";']
               if power_pin and ground_pin else [])
    for pin in facts.inputs:
        capacitance = model.capacitance[pin]
        lines += [f'        pin ("{pin}") {{',
                  f"            capacitance : {_number(capacitance['capacitance'])};",
                  '            direction : "input";',
                  f"            fall_capacitance : {_number(capacitance['fall_capacitance'])};",
                  f"            max_transition : {_number(facts.slews[-1])};",
                  *(line.format(indent=" " * 12) for line in related),
                  f"            rise_capacitance : {_number(capacitance['rise_capacitance'])};",
                  "        }"]
    for pin, function in facts.outputs.items():
        lines += [f'        pin ("{pin}") {{']
        if pin in model.capacitance:
            # a three-state output's own capacitance, with its driver off
            capacitance = model.capacitance[pin]
            lines += [f"            capacitance : {_number(capacitance['capacitance'])};"]
        lines += ['            direction : "output";']
        if pin in model.capacitance:
            lines += [f"            fall_capacitance : {_number(capacitance['fall_capacitance'])};"]
        lines += [f'            function : "{function}";',
                  f"            max_capacitance : {_number(model.max_capacitance[pin])};",
                  *(line.format(indent=" " * 12) for line in related)]
        if pin in model.capacitance:
            lines += [f"            rise_capacitance : {_number(capacitance['rise_capacitance'])};"]
        if pin in facts.three_state:
            lines += [f'            three_state : "{facts.three_state[pin]}";']
        for arc_model in model.written_arcs:
            if arc_model.arc.pin != pin:
                continue
            template = table_template(arc_model.slews, arc_model.loads)
            lines += ["            timing () {"]
            for name in ("cell_fall", "cell_rise", "fall_transition", "rise_transition"):
                if name in arc_model.tables:
                    lines += _table(name, template, arc_model.slews, arc_model.loads, arc_model.tables[name], 16)
                elif arc_model.arc.timing_type == "three_state_disable" and name.endswith("_transition"):
                    # the kit's form: OpenSTA warns on a disable group without transitions (Warning 1210)
                    lines += [f'                {name} ("scalar") {{', '                    values("0");',
                              "                }"]
            lines += [f'                related_pin : "{arc_model.arc.related_pin}";']
            if arc_model.arc.sense_group:
                when, sdf_cond = group_conditions(arc_model.arc.states, facts.inputs)
                lines += [f'                sdf_cond : "{sdf_cond}";']
            lines += [f'                timing_sense : "{arc_model.arc.timing_sense}";',
                      f'                timing_type : "{arc_model.arc.timing_type}";']
            if arc_model.arc.sense_group:
                lines += [f'                when : "{when}";']
            lines += ["            }"]
        lines += ["        }"]
    lines += ["    }"]
    return lines


def library_text(header, models):
    """A whole library group: the corner's header, the templates the tables use, and the cells."""
    lines = [header.rstrip()] + templates(models, header)
    for model in models:
        lines += [""] + cell_group(model)
    lines += ["}"]
    return "\n".join(lines) + "\n"
