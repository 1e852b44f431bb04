// Reads "name value" lines into the instance named pixel. Every name of the stored current must be
// given, and an unknown name, a value that is not a number or a missing file ends the run.
task automatic read_parameters(input string path);
  integer file;
  integer fields;
  integer line_number;
  string line;
  string name;
  string rest;
  real value;
  bit [16:0] given;

  file = $fopen(path, "r");
  if (file == 0) $fatal(1, "no parameter file at %s", path);
  given = '0;
  line_number = 0;
  while ($fgets(line, file)) begin
    line_number++;
    fields = $sscanf(line, "%s %f %s", name, value, rest);
    if (fields <= 0) continue;
    if (fields != 2) $fatal(1, "%s:%0d: expected a name and a number", path, line_number);
    if (name == "gain_error") begin pixel.gain_error = value; given[0] = 1; end
    else if (name == "injection_offset") begin pixel.injection_offset = value; given[1] = 1; end
    else if (name == "reset_current") begin pixel.reset_current = value; given[2] = 1; end
    else if (name == "reset_exponent") begin pixel.reset_exponent = value; given[3] = 1; end
    else if (name == "settling_capacitance") begin pixel.settling_capacitance = value; given[4] = 1; end
    else if (name == "slope_factor") begin pixel.slope_factor = value; given[5] = 1; end
    else if (name == "divider_ratio") begin pixel.divider_ratio = value; given[6] = 1; end
    else if (name == "boost_step") begin pixel.boost_step = value; given[7] = 1; end
    else if (name == "temperature") begin pixel.temperature = value; given[8] = 1; end
    else if (name == "threshold") begin pixel.threshold = value; given[9] = 1; end
    else if (name == "comparator_offset") begin pixel.comparator_offset = value; given[10] = 1; end
    else if (name == "leakage_current") begin pixel.leakage_current = value; given[11] = 1; end
    else if (name == "capacitance_slope") begin pixel.capacitance_slope = value; given[12] = 1; end
    else if (name == "divider_slope") begin pixel.divider_slope = value; given[13] = 1; end
    else if (name == "boost_slope") begin pixel.boost_slope = value; given[14] = 1; end
    else if (name == "settling_top") begin pixel.settling_top = value; given[15] = 1; end
    else if (name == "low_gain_change") begin pixel.low_gain_change = value; given[16] = 1; end
    else if (name == "rising_offset") pixel.rising_offset = value;
    else $fatal(1, "%s:%0d: unknown parameter %s", path, line_number, name);
  end
  $fclose(file);

  // threshold, comparator_offset and rising_offset may keep their defaults
  if (given[8:0] != '1 || given[16:11] != '1)
    $fatal(1, "%s: stored-current parameters missing (given %b)", path, given);
endtask
