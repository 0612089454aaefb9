package pll_params;

  localparam int SETS = 2;
  localparam int SIZE = 1024;

  string names [0:SETS*SIZE-1];
  real values [0:SETS*SIZE-1];
  string texts [0:SETS*SIZE-1];
  int count [0:SETS-1];
  string loaded [0:SETS-1];

  function automatic int find(input int set, input string name);
    for (int i = 0; i < count[set]; i++)
      if (names[set*SIZE+i] == name) return set*SIZE + i;
    return -1;
  endfunction

  // one parameter set, read once
  function automatic void load(input int set, input string path);
    int fd, number, fields, code;
    string line, name, text, rest;
    real number_value;
    if (loaded[set] == path) return;
    if (loaded[set] != "") $fatal(1, "pll_params: set %0d read from %s, now asked for %s", set, loaded[set], path);
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "pll_params: cannot open %s", path);
    count[set] = 0;
    number = 0;
    while (!$feof(fd)) begin
      line = "";
      code = $fgets(line, fd);
      if (code == 0) break;
      number++;
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          line = line.substr(0, i - 1);
          break;
        end
      name = "";
      text = "";
      rest = "";
      fields = $sscanf(line, "%s %s %s", name, text, rest);
      if (fields <= 0 || name == "") continue;
      if (fields != 2) $fatal(1, "pll_params: %s:%0d: expected 'name value', got '%s'", path, number, line);
      if (find(set, name) >= 0) $fatal(1, "pll_params: %s:%0d: %s given twice", path, number, name);
      if (count[set] == SIZE) $fatal(1, "pll_params: %s holds more than %0d entries", path, SIZE);
      names[set*SIZE+count[set]] = name;
      texts[set*SIZE+count[set]] = text;
      values[set*SIZE+count[set]] = text.atoreal();
      count[set]++;
    end
    $fclose(fd);
    if (count[set] == 0) $fatal(1, "pll_params: %s holds no parameters", path);
    loaded[set] = path;
  endfunction

  function automatic bit numeric(input string text);
    real number;
    string tail;
    return $sscanf(text, "%f%s", number, tail) == 1;
  endfunction

  function automatic real value(input int set, input string name);
    int index;
    string text;
    index = find(set, name);
    if (index < 0) $fatal(1, "pll_params: %s missing from %s", name, loaded[set]);
    text = texts[index];
    if (!numeric(text))
      $fatal(1, "pll_params: %s in %s is not a number: %s", name, loaded[set], text);
    return values[index];
  endfunction

  function automatic string key(input string prefix, input int index, input int second = -1);
    if (second < 0) return $sformatf("%s_%0d", prefix, index);
    return $sformatf("%s_%0d_%0d", prefix, index, second);
  endfunction

  // main set from +params
  function automatic void load_main();
    string path;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "pll_params: +params=<file> not given");
    load(0, path);
  endfunction

  // end set of the temperature ramp
  function automatic int load_end();
    string path;
    if (!$value$plusargs("params_end=%s", path)) return 0;
    load(1, path);
    return 1;
  endfunction

  function automatic real plusarg_real(input string name, input real fallback);
    string text;
    if (!$value$plusargs({name, "=%s"}, text)) return fallback;
    return text.atoreal();
  endfunction

endpackage
