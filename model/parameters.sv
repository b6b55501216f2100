// Reader of the channel model's parameter file, written by the model bench from block runs.

`timescale 1ns / 1ps

package channel_model_parameters;

    // The file is named at run time by +parameters=FILE
    function automatic string file_name();
        string name;
        if (!$value$plusargs("parameters=%s", name))
            $fatal(1, "channel model: no parameter file, give +parameters=FILE");
        return name;
    endfunction

    function automatic int open_file();
        int fd = $fopen(file_name(), "r");
        if (fd == 0)
            $fatal(1, "channel model: cannot open the parameter file %s", file_name());
        return fd;
    endfunction

    // One "name value" line for each scalar, in SI units
    function automatic real scalar(input string name);
        int    fd;
        int    count;
        string line;
        string key;
        real   value;
        string file = file_name();

        fd = open_file();
        while ($fgets(line, fd)) begin
            count = $sscanf(line, "%s %g", key, value);
            if (count == 2 && key == name) begin
                $fclose(fd);
                return value;
            end
        end
        $fclose(fd);
        $fatal(1, "channel model: %s holds no parameter %s", file, name);
        return 0.0;
    endfunction

    // "table name start step count" and then count values, one a line, on a uniform grid
    task automatic read_table(input string name, output real start, output real step, output real values[]);
        int    fd;
        int    count;
        int    size;
        string line;
        string key;
        real   value;
        string file = file_name();

        fd = open_file();
        while ($fgets(line, fd)) begin
            count = $sscanf(line, "table %s %g %g %d", key, start, step, size);
            if (count == 4 && key == name) begin
                if (size < 2 || step <= 0.0)
                    $fatal(1, "channel model: table %s in %s has no grid", name, file);
                values = new[size];
                for (int k = 0; k < size; k++) begin
                    if ($fscanf(fd, "%g\n", value) != 1)
                        $fatal(1, "channel model: table %s in %s ends after %0d values", name, file, k);
                    values[k] = value;
                end
                $fclose(fd);
                return;
            end
        end
        $fclose(fd);
        $fatal(1, "channel model: %s holds no table %s", file, name);
    endtask

endpackage
