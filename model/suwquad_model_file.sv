package suwquad_model_file;

  // +model_params=PATH, or every block keeps its defaults
  function automatic string path();
    string name;
    if (!$value$plusargs("model_params=%s", name))
      name = "";
    return name;
  endfunction

  function automatic bit is_space(byte character);
    return character == " " || character == "\t" || character == "\n" || character == "\r";
  endfunction

  function automatic string trim(string text);
    int first = 0;
    int last = text.len() - 1;
    while (first <= last && is_space(text.getc(first)))
      first++;
    while (last >= first && is_space(text.getc(last)))
      last--;
    return (first > last) ? "" : text.substr(first, last);
  endfunction

  function automatic bit numeric(string token);
    byte character;
    bit  digit = 1'b0;
    for (int i = 0; i < token.len(); i++) begin
      character = token.getc(i);
      if (character >= "0" && character <= "9")
        digit = 1'b1;
      else if (!(character == "." || character == "e" || character == "E" || character == "+"
                 || character == "-"))
        return 1'b0;
    end
    return digit;
  endfunction

  // Values of one entry, count 0 for any number of them. An entry that is missing, repeated or
  // garbled stops the run, because a corner fit that fell back to a default would pass unseen.
  function automatic bit read(string name, int count, ref real values[$]);
    string file_name, line, key, rest, token;
    int    fd, equals, position, start, found;
    real   value;

    file_name = path();
    if (file_name == "")
      return 1'b0;
    fd = $fopen(file_name, "r");
    if (fd == 0)
      $fatal(1, "model parameters: cannot open %s", file_name);

    found = 0;
    while (!$feof(fd)) begin
      line = "";
      void'($fgets(line, fd));
      for (int i = 0; i < line.len(); i++)
        if (line.getc(i) == "#") begin
          line = (i == 0) ? "" : line.substr(0, i - 1);
          break;
        end
      equals = -1;
      for (int i = 0; i < line.len(); i++)
        if (line.getc(i) == "=") begin
          equals = i;
          break;
        end
      if (equals <= 0)
        continue;
      key = trim(line.substr(0, equals - 1));
      if (key != name)
        continue;

      found++;
      values.delete();
      rest = (equals + 1 < line.len()) ? line.substr(equals + 1, line.len() - 1) : "";
      position = 0;
      while (position < rest.len()) begin
        while (position < rest.len() && is_space(rest.getc(position)))
          position++;
        if (position >= rest.len())
          break;
        start = position;
        while (position < rest.len() && !is_space(rest.getc(position)))
          position++;
        token = rest.substr(start, position - 1);
        if (!numeric(token) || $sscanf(token, "%f", value) != 1)
          $fatal(1, "model parameters: %s in %s holds %s, not a number", name, file_name, token);
        values.push_back(value);
      end
    end
    $fclose(fd);

    if (found != 1)
      $fatal(1, "model parameters: %s appears %0d times in %s", name, found, file_name);
    if (values.size() == 0)
      $fatal(1, "model parameters: %s has no value in %s", name, file_name);
    if (count > 0 && values.size() != count)
      $fatal(1, "model parameters: %s has %0d values in %s, expected %0d", name, values.size(),
             file_name, count);
    return 1'b1;
  endfunction

  function automatic real scalar(string name, real fallback);
    real values[$];
    return read(name, 1, values) ? values[0] : fallback;
  endfunction

endpackage
