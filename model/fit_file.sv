// Fit file reader
`timescale 1ns/1fs

package fit_file;

  // Return the value of one name from the file given by +fit=PATH.
  // A missing file, a missing or repeated name, or a line that is not "name value" stops the simulation,
  // because a model must never run on a default of its own.
  function automatic real fit_value(string name);
    string path, line, key, extra;
    real value, found;
    int fd, fields, hits, number;

    if (!$value$plusargs("fit=%s", path))
      $fatal(1, "no fit file given (+fit=PATH)");
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "cannot open the fit file %s", path);

    hits = 0;
    number = 0;
    while ($fgets(line, fd) > 0) begin
      number++;

      // skip comments and blank lines
      key = "";
      if ($sscanf(line, "%s", key) < 1 || key == "" || key.substr(0, 0) == "#")
        continue;

      // check the line's form, allowing a trailing comment
      extra = "";
      fields = $sscanf(line, "%s %f %s", key, value, extra);
      if (fields != 2 && !(fields == 3 && extra.substr(0, 0) == "#"))
        $fatal(1, "%s line %0d is not 'name value': %s", path, number, line);
      if (key == name) begin
        hits++;
        found = value;
      end
    end
    $fclose(fd);

    if (hits == 0)
      $fatal(1, "the fit file %s has no %s", path, name);
    if (hits > 1)
      $fatal(1, "the fit file %s gives %s %0d times", path, name, hits);
    return found;
  endfunction

  // Convert seconds to the 1 ns time unit.
  function automatic real ns(real seconds);
    return seconds * 1e9;
  endfunction

endpackage
