"""Writes case.lib: two cells whose tables are smooth but not bilinear, every corner of each differing."""
from pathlib import Path

SLEWS = [0.01, 0.1, 0.5]
LOADS = [0.001, 0.01, 0.05]


def table(name, base, scale):
    rows = [", ".join(f"{base + scale * (0.3 * s + 4 * c + 3 * s * c + 0.2 * s * s + 20 * c * c):.6f}" for c in LOADS)
            for s in SLEWS]
    values = ", \\\n".join(f'"{row}"' for row in rows)
    return (f'                {name} ("table_3x3") {{\n'
            f'                    index_1("{", ".join(map(str, SLEWS))}");\n'
            f'                    index_2("{", ".join(map(str, LOADS))}");\n'
            f"                    values({values});\n"
            f"                }}")


def timing(related, scale):
    tables = [table("cell_fall", 0.011 * scale, scale), table("cell_rise", 0.017 * scale, 1.1 * scale),
              table("fall_transition", 0.007 * scale, 0.8 * scale),
              table("rise_transition", 0.009 * scale, 0.9 * scale)]
    return ("            timing () {\n" + "\n".join(tables) + "\n"
            f'                related_pin : "{related}";\n'
            '                timing_sense : "negative_unate";\n'
            '                timing_type : "combinational";\n'
            "            }")


def pin(name, capacitance):
    return (f'        pin ("{name}") {{\n            capacitance : {capacitance};\n'
            '            direction : "input";\n        }')


def cell(name, function, pins):
    lines = [f'    cell ("{name}") {{', "        area : 1.0;"]
    lines += [pin(related, capacitance) for related, capacitance, _ in pins]
    lines += ['        pin ("Y") {', '            direction : "output";', f'            function : "{function}";']
    lines += [timing(related, scale) for related, _, scale in pins]
    return "\n".join(lines + ["        }", "    }"])


HEADER = """/* Written by tests/cases/paths/case_lib.py */
library ("case") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    capacitive_load_unit(1.0, "pf");
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    input_threshold_pct_fall : 50.0;
    input_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_derate_from_library : 1.0;
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    operating_conditions ("case") {
        process : 1.0;
        temperature : 25.0;
        voltage : 1.8;
    }
    default_operating_conditions : "case";
    lu_table_template ("table_3x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
"""

if __name__ == "__main__":
    cells = [cell("case_inv", "(!A)", [("A", 0.004, 1.0)]),
             cell("case_nand2", "(!(A&B))", [("A", 0.003, 1.3), ("B", 0.0025, 1.5)])]
    (Path(__file__).parent / "case.lib").write_text(HEADER + "\n".join(cells) + "\n}\n")
