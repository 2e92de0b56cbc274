// Model parameter file
`timescale 1ns/1fs

package model_params;

  function automatic string file_path();
    string path;
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "model: no parameter file, pass +params=FILE");
    return path;
  endfunction

  // Scan the whole file for one key
  // Every line that is not blank or a comment must read "name number", so a garbled file stops the run.
  // Icarus allows no output arguments on functions, so the search result goes in found.
  bit found;

  function automatic real lookup(string key);
    real value;
    int fd;
    int fields;
    int line_number;
    string line;
    string name;
    string first;
    real number;

    found = 0;
    value = 0.0;
    line_number = 0;
    fd = $fopen(file_path(), "r");
    if (fd == 0)
      $fatal(1, "model: cannot open parameter file %s", file_path());
    while ($fgets(line, fd)) begin
      line_number++;
      if ($sscanf(line, "%s", first) != 1) continue;
      if (first.substr(0, 0) == "#") continue;
      fields = $sscanf(line, "%s %f", name, number);
      if (fields != 2)
        $fatal(1, "model: %s line %0d is not 'name number': %s", file_path(), line_number, line);
      if (name == key && !found) begin
        value = number;
        found = 1;
      end
    end
    $fclose(fd);
    return value;
  endfunction

  function automatic real get(string key);
    real value;
    value = lookup(key);
    if (!found)
      $fatal(1, "model: parameter %s missing from %s", key, file_path());
    return value;
  endfunction

  function automatic real get_or(string key, real fallback);
    real value;
    value = lookup(key);
    return found ? value : fallback;
  endfunction

endpackage
