from dataclasses import dataclass, field

DELAY_TEMPLATE = "delay_7x7"
POWER_TEMPLATE = "energy_7x7"
CONSTRAINT_TEMPLATE = "constraint_3x3"


@dataclass
class Table:
    """NLDM table: rows follow index_1 (input transition, ns), columns index_2 (load, pF)."""

    index_1: list
    index_2: list
    values: list

    def __post_init__(self):
        if len(self.values) != len(self.index_1) or any(len(row) != len(self.index_2) for row in self.values):
            raise ValueError(f"table of {len(self.values)} rows does not fit indexes of "
                             f"{len(self.index_1)} by {len(self.index_2)}")
        for index in (self.index_1, self.index_2):
            if any(later <= earlier for earlier, later in zip(index, index[1:])):
                raise ValueError(f"index {index} does not rise")


@dataclass
class Timing:
    """An arc's tables; an arc of one output edge leaves the other edge's tables as None."""

    related: str
    sense: str
    cell_rise: Table | None = None
    cell_fall: Table | None = None
    rise_transition: Table | None = None
    fall_transition: Table | None = None
    rise_power: Table | None = None
    fall_power: Table | None = None
    when: str | None = None
    type: str = "combinational"


@dataclass
class Constraint:
    """Setup or hold of a pin against a clock edge: rows follow the clock's transition, columns the pin's."""

    related: str
    type: str           # "setup_rising" or "hold_rising"
    rise: Table
    fall: Table


@dataclass
class Pin:
    name: str
    direction: str
    capacitance: float = 0.0
    rise_capacitance: float = 0.0
    fall_capacitance: float = 0.0
    function: str | None = None
    max_capacitance: float | None = None
    timing: list = field(default_factory=list)
    constraints: list = field(default_factory=list)
    clock: bool = False


@dataclass
class Cell:
    name: str
    area: float
    pins: list = field(default_factory=list)
    leakage: list = field(default_factory=list)
    physical: bool = False
    statetable: dict | None = None
    ff: dict | None = None

    @property
    def cell_leakage(self):
        return sum(value for _, value in self.leakage) / len(self.leakage) if self.leakage else 0.0


def _number(value):
    return f"{value:.6g}"


def _values(values):
    rows = [", ".join(_number(value) for value in row) for row in values]
    return "values(" + ", \\\n".join(f'"{row}"' for row in rows) + ");"


def _table(kind, template, table, indent):
    pad = " " * indent
    return [f"{pad}{kind} (\"{template}\") {{",
            f"{pad}  index_1(\"{', '.join(_number(value) for value in table.index_1)}\");",
            f"{pad}  index_2(\"{', '.join(_number(value) for value in table.index_2)}\");",
            f"{pad}  {_values(table.values)}",
            f"{pad}}}"]


def _pg_pins():
    lines = []
    for name, kind, bias in (("VGND", "primary_ground", "VNB"), ("VNB", "pwell", None),
                             ("VPB", "nwell", None), ("VPWR", "primary_power", "VPB")):
        lines += [f"    pg_pin (\"{name}\") {{", f"      pg_type : \"{kind}\";", f"      voltage_name : \"{name}\";"]
        if bias:
            lines.append(f"      related_bias_pin : \"{bias}\";")
        else:
            lines.append("      physical_connection : \"device_layer\";")
        lines.append("    }")
    return lines


def _cell(cell):
    lines = [f"  cell (\"{cell.name}\") {{", f"    area : {_number(cell.area)};"]
    if cell.physical:
        lines.append("    dont_use : true;")
    if cell.leakage:
        lines.append(f"    cell_leakage_power : {_number(cell.cell_leakage)};")
        for when, value in cell.leakage:
            lines += ["    leakage_power () {", f"      when : \"{when}\";", f"      value : {_number(value)};", "    }"]
    lines += _pg_pins()
    if cell.ff:
        ff = cell.ff
        lines += [f"    ff (\"{ff['internal']}\", \"{ff['internal_negated']}\") {{",
                  f"      clocked_on : \"{ff['clocked_on']}\";", f"      next_state : \"{ff['next_state']}\";", "    }"]
    if cell.statetable:
        table = cell.statetable
        lines += [f"    statetable (\"{table['inputs']}\", \"{table['internal']}\") {{",
                  f"      table : \"{table['table']}\";", "    }"]
    for pin in cell.pins:
        lines += [f"    pin (\"{pin.name}\") {{", f"      direction : \"{pin.direction}\";",
                  "      related_power_pin : \"VPWR\";", "      related_ground_pin : \"VGND\";"]
        if pin.clock:
            lines.append("      clock : true;")
        if pin.direction == "input":
            lines += [f"      capacitance : {_number(pin.capacitance)};",
                      f"      rise_capacitance : {_number(pin.rise_capacitance)};",
                      f"      fall_capacitance : {_number(pin.fall_capacitance)};"]
        if pin.function and cell.statetable and pin.function == cell.statetable["internal"]:
            lines += [f"      internal_node : \"{pin.function}\";", f"      state_function : \"{pin.function}\";"]
        elif pin.function:
            lines.append(f"      function : \"{pin.function}\";")
        for constraint in pin.constraints:
            lines += ["      timing () {", f"        related_pin : \"{constraint.related}\";",
                      f"        timing_type : \"{constraint.type}\";"]
            lines += _table("rise_constraint", CONSTRAINT_TEMPLATE, constraint.rise, 8)
            lines += _table("fall_constraint", CONSTRAINT_TEMPLATE, constraint.fall, 8)
            lines.append("      }")
        if pin.max_capacitance is not None:
            lines.append(f"      max_capacitance : {_number(pin.max_capacitance)};")
        for timing in pin.timing:
            lines += ["      timing () {", f"        related_pin : \"{timing.related}\";",
                      f"        timing_sense : \"{timing.sense}\";", f"        timing_type : \"{timing.type}\";"]
            if timing.when:
                lines += [f"        when : \"{timing.when}\";", f"        sdf_cond : \"{timing.when}\";"]
            for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                if getattr(timing, kind) is not None:
                    lines += _table(kind, DELAY_TEMPLATE, getattr(timing, kind), 8)
            lines.append("      }")
        for timing in pin.timing:
            lines += ["      internal_power () {", f"        related_pin : \"{timing.related}\";"]
            if timing.when:
                lines.append(f"        when : \"{timing.when}\";")
            for kind in ("rise_power", "fall_power"):
                if getattr(timing, kind) is not None:
                    lines += _table(kind, POWER_TEMPLATE, getattr(timing, kind), 8)
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


def write(path, name, corner, cells, generator):
    """A whole library: header, units, thresholds, operating conditions, templates and cells."""
    index = "1, 2, 3, 4, 5, 6, 7"
    lines = [
        f"/* generated by {generator} */",
        f"library (\"{name}\") {{",
        "  technology (cmos);",
        "  delay_model : table_lookup;",
        "  time_unit : \"1ns\";",
        "  voltage_unit : \"1V\";",
        "  current_unit : \"1mA\";",
        "  pulling_resistance_unit : \"1kohm\";",
        "  leakage_power_unit : \"1nW\";",
        "  capacitive_load_unit (1, pf);",
        "  input_threshold_pct_rise : 50;",
        "  input_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  output_threshold_pct_fall : 50;",
        "  slew_lower_threshold_pct_rise : 20;",
        "  slew_lower_threshold_pct_fall : 20;",
        "  slew_upper_threshold_pct_rise : 80;",
        "  slew_upper_threshold_pct_fall : 80;",
        "  slew_derate_from_library : 1;",
        "  default_max_transition : 1.5;",
        "  default_cell_leakage_power : 0;",
        "  default_input_pin_cap : 0;",
        "  default_output_pin_cap : 0;",
        "  default_inout_pin_cap : 0;",
        "  default_fanout_load : 1;",
        f"  nom_process : 1;",
        f"  nom_voltage : {_number(corner.vdd)};",
        f"  nom_temperature : {_number(corner.temp)};",
        f"  voltage_map (\"VPWR\", {_number(corner.vdd)});",
        f"  voltage_map (\"VPB\", {_number(corner.vdd)});",
        "  voltage_map (\"VGND\", 0);",
        "  voltage_map (\"VNB\", 0);",
        f"  operating_conditions (\"{corner.name}\") {{",
        "    process : 1;",
        f"    voltage : {_number(corner.vdd)};",
        f"    temperature : {_number(corner.temp)};",
        "  }",
        f"  default_operating_conditions : \"{corner.name}\";",
        f"  lu_table_template (\"{DELAY_TEMPLATE}\") {{",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 (\"{index}\");",
        f"    index_2 (\"{index}\");",
        "  }",
        f"  lu_table_template (\"{CONSTRAINT_TEMPLATE}\") {{",
        "    variable_1 : related_pin_transition;",
        "    variable_2 : constrained_pin_transition;",
        "    index_1 (\"1, 2, 3\");",
        "    index_2 (\"1, 2, 3\");",
        "  }",
        f"  power_lut_template (\"{POWER_TEMPLATE}\") {{",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 (\"{index}\");",
        f"    index_2 (\"{index}\");",
        "  }",
    ]
    for cell in cells:
        lines += _cell(cell)
    lines.append("}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path
