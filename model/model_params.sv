// Model parameters from the block runs, read from the file named by +params=FILE
package model_params;

    // Looks a name up in the file; a missing file or name stops the run, since a model
    // with a guessed parameter must not report a figure.
    function automatic real lookup(input string name);
        string path;
        string key;
        real value;
        int fd;
        int count;

        if (!$value$plusargs("params=%s", path)) $fatal(1, "model: no +params=FILE given");
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "model: cannot open %s", path);
        while (!$feof(fd)) begin
            count = $fscanf(fd, "%s %f\n", key, value);
            if (count == 2 && key == name) begin
                $fclose(fd);
                return value;
            end
        end
        $fclose(fd);
        $fatal(1, "model: %s has no parameter %s", path, name);
        return 0.0;
    endfunction

endpackage
