// Parameter file of the real-number model, read from +parameters=PATH
`timescale 1ps / 1ps

module grisa_parameter_table;

  localparam int MAX_ENTRIES = 128;
  localparam int MAX_VALUES = 1024;

  string names[MAX_ENTRIES];
  int first[MAX_ENTRIES];
  int length[MAX_ENTRIES];
  real values[MAX_VALUES];
  int entries = 0;
  int stored = 0;

  bit given = 1'b0;
  string path;

  function automatic bit is_space(input byte character);
    return character == " " || character == "\t" || character == "\n" || character == "\r";
  endfunction

  function automatic bit is_name_character(input byte character);
    return (character >= "a" && character <= "z") || (character >= "0" && character <= "9")
        || character == "_";
  endfunction

  function automatic bit is_number_character(input byte character);
    return (character >= "0" && character <= "9") || character == "." || character == "e"
        || character == "E" || character == "+" || character == "-";
  endfunction

  function automatic string trimmed(input string text);
    int start = 0;
    int stop = text.len() - 1;
    while (start <= stop && is_space(text[start])) start++;
    while (stop >= start && is_space(text[stop])) stop--;
    if (start > stop) return "";
    return text.substr(start, stop);
  endfunction

  function automatic int find(input string name);
    for (int entry = 0; entry < entries; entry++)
      if (names[entry] == name) return entry;
    return -1;
  endfunction

  // One number, or a fatal error naming the line
  function automatic real number(input string token, input int line_number);
    real result;
    string rest;
    for (int i = 0; i < token.len(); i++)
      if (!is_number_character(token[i]))
        $fatal(1, "parameter file %s line %0d: '%s' is not a number", path, line_number, token);
    if ($sscanf(token, "%f%s", result, rest) != 1)
      $fatal(1, "parameter file %s line %0d: '%s' is not a number", path, line_number, token);
    return result;
  endfunction

  task automatic add_line(input string text, input int line_number);
    int equals = -1;
    string name;
    string list;
    string token;
    int start;

    for (int i = 0; i < text.len(); i++)
      if (text[i] == "#") begin
        if (i == 0) text = "";
        else text = text.substr(0, i - 1);
        break;
      end
    text = trimmed(text);
    if (text.len() == 0) return;

    for (int i = 0; i < text.len(); i++)
      if (text[i] == "=") begin
        equals = i;
        break;
      end
    if (equals <= 0 || equals == text.len() - 1)
      $fatal(1, "parameter file %s line %0d: '%s' is not 'name = value'", path, line_number, text);
    name = trimmed(text.substr(0, equals - 1));
    list = trimmed(text.substr(equals + 1, text.len() - 1));

    if (name.len() == 0 || !(name[0] >= "a" && name[0] <= "z"))
      $fatal(1, "parameter file %s line %0d: '%s' is not a parameter name", path, line_number, name);
    for (int i = 0; i < name.len(); i++)
      if (!is_name_character(name[i]))
        $fatal(1, "parameter file %s line %0d: '%s' is not a parameter name", path, line_number, name);
    if (find(name) >= 0)
      $fatal(1, "parameter file %s line %0d: %s is given twice", path, line_number, name);
    if (list.len() == 0)
      $fatal(1, "parameter file %s line %0d: %s has no value", path, line_number, name);
    if (entries == MAX_ENTRIES)
      $fatal(1, "parameter file %s: more than %0d parameters", path, MAX_ENTRIES);

    names[entries] = name;
    first[entries] = stored;
    length[entries] = 0;
    start = -1;
    for (int i = 0; i <= list.len(); i++) begin
      if (i == list.len() || is_space(list[i])) begin
        if (start >= 0) begin
          token = list.substr(start, i - 1);
          if (stored == MAX_VALUES)
            $fatal(1, "parameter file %s: more than %0d values", path, MAX_VALUES);
          values[stored] = number(token, line_number);
          stored++;
          length[entries]++;
          start = -1;
        end
      end else if (start < 0) start = i;
    end
    entries++;
  endtask

  // Reads the file named by +parameters, if any. Without one every value stays ideal.
  task automatic load;
    int file;
    int line_number = 0;
    string line;

    if (!$value$plusargs("parameters=%s", path)) return;
    given = 1'b1;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "parameter file %s cannot be opened", path);
    while ($fgets(line, file)) begin
      line_number++;
      add_line(line, line_number);
    end
    $fclose(file);
  endtask

  // Checked look-ups: a missing name or a wrong count stops the run
  function automatic int count(input string name);
    int entry = find(name);
    if (entry < 0) $fatal(1, "parameter file %s: %s is missing", path, name);
    return length[entry];
  endfunction

  function automatic real value(input string name, input int index);
    int entry = find(name);
    if (entry < 0) $fatal(1, "parameter file %s: %s is missing", path, name);
    if (index >= length[entry])
      $fatal(1, "parameter file %s: %s has %0d values, the model needs %0d", path, name,
             length[entry], index + 1);
    return values[first[entry] + index];
  endfunction

  function automatic real scalar(input string name);
    if (count(name) != 1)
      $fatal(1, "parameter file %s: %s has %0d values where one belongs", path, name, count(name));
    return value(name, 0);
  endfunction

  task automatic expect_count(input string name, input int expected);
    if (count(name) != expected)
      $fatal(1, "parameter file %s: %s has %0d values where %0d belong", path, name, count(name),
             expected);
  endtask

endmodule
