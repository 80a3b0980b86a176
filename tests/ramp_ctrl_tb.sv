// ramp_ctrl testbench

`timescale 1ns/1ps

module ramp_ctrl_tb;

    localparam real PERIOD = 1000.0 / 26.0;
    localparam int MAX_REPORTS = 10;

    `include "ramp_levels.svh"

    // Stimulus, at rest from time 0 with no event, as under d_cosim
    logic clk = 1'b0;
    logic clock_on = 1'b1;
    logic rst_n = 1'b0;
    logic tx_on = 1'b0;
    logic band_req = 1'b0;
    logic [3:0] level = 4'd0;
    logic [1:0] ramp_sel = 2'd0;
    logic reg_low = 1'b0;

    wire en_pa, band_pa;
    wire [7:0] code;

    ramp_ctrl dut (.*);

    always begin
        #(PERIOD / 2);
        clk = clock_on ? !clk : 1'b0;
    end

    // Expected behaviour
    // The model walks through a burst as a sequence of waits on its own two-stage view of tx_on and
    // reg_low, and takes the profile from the cosine rather than from the RTL's table.
    typedef enum {IDLE, SETTLE, ENABLE, UP, HOLD, DOWN} phase_t;

    phase_t phase = IDLE;
    logic expect_en = 1'b0;
    logic expect_band_held = 1'b0;
    logic [7:0] expect_code = 8'd0;
    logic [1:0] tx_pipe = 2'b00, low_pipe = 2'b00;
    logic seen_tx = 1'b0, seen_low = 1'b0;
    logic [3:0] burst_level = 4'd0;
    string covered[$];
    int covered_count[$];

    wire expect_band = rst_n ? expect_band_held : band_req;

    function automatic int step_cycles(input logic [1:0] select);
        case (select)
            2'd0: return 1;
            2'd1: return 4;
            2'd2: return 16;
            default: return 32;
        endcase
    endfunction

    function automatic int ramp_code(input logic [3:0] burst, input int step);
        int profile;
        profile = $rtoi(128.0 * (1.0 - $cos(3.141592653589793 * step / 16.0)) + 0.5);
        return (level_code(burst) * profile) / 256;
    endfunction

    function automatic int covered_index(input string item);
        foreach (covered[index])
            if (covered[index] == item)
                return index;
        return -1;
    endfunction

    task automatic record(input string item);
        int index;
        index = covered_index(item);
        if (index < 0) begin
            covered.push_back(item);
            covered_count.push_back(1);
        end else
            covered_count[index]++;
    endtask

    task automatic tick();
        @(posedge clk);
        seen_tx = tx_pipe[1];
        seen_low = low_pipe[1];
        tx_pipe = {tx_pipe[0], tx_on};
        low_pipe = {low_pipe[0], reg_low};
    endtask

    task automatic model_bursts();
        int step, count, band_wait, cycles;
        logic changed;
        logic [1:0] burst_sel;

        forever begin
            phase = IDLE;
            do tick(); while (!seen_tx);

            // Take the burst's settings
            burst_level = level;
            burst_sel = ramp_sel;
            cycles = step_cycles(burst_sel);
            changed = band_req != expect_band_held;
            expect_band_held = band_req;
            band_wait = changed ? 32 : 0;
            $display("ramp_ctrl_tb: %0t: burst, band %0d, band changed %0d, level %0d, %0d cycles a step",
                     $time, band_req, changed, burst_level, cycles);

            // Wait out the band switches, then wait for reg_low
            phase = SETTLE;
            count = 0;
            do begin
                tick();
                count++;
            end while (seen_tx && !(count >= band_wait && seen_low));
            if (!seen_tx) begin
                record(count <= band_wait ? "tx_on fell in the band wait" : "tx_on fell in the reg_low wait");
                continue;
            end
            record(changed ? "band change with its wait" : "no band change");
            if (count > (changed ? band_wait : 1))
                record("reg_low wait");

            // Raise en_pa and ramp up
            expect_en = 1'b1;
            expect_code = 8'd0;
            phase = ENABLE;
            repeat (4) tick();
            step = 0;
            if (seen_tx) begin
                phase = UP;
                forever begin
                    step++;
                    expect_code = 8'(ramp_code(burst_level, step));
                    repeat (cycles) tick();
                    if (!seen_tx) begin
                        record($sformatf("tx_on fell at step %0d", step));
                        break;
                    end
                    if (step == 16) begin
                        phase = HOLD;
                        record($sformatf("ramp_sel %0d", burst_sel));
                        record($sformatf("level %0d", burst_level));
                        do tick(); while (seen_tx);
                        break;
                    end
                end
            end

            // Ramp down, hold code 0 for 8 cycles, lower en_pa
            phase = DOWN;
            do begin
                if (step > 0)
                    step--;
                expect_code = 8'(ramp_code(burst_level, step));
                repeat (step == 0 ? 8 : cycles) tick();
            end while (step > 0);
            expect_en = 1'b0;
        end
    endtask

    initial begin
        forever begin
            expect_en = 1'b0;
            expect_code = 8'd0;
            tx_pipe = 2'b00;
            low_pipe = 2'b00;
            wait (rst_n === 1'b1);
            fork
                model_bursts();
                @(negedge rst_n);
            join_any
            disable fork;
            if (phase == HOLD)
                record("rst_n in a hold");
            phase = IDLE;
        end
    end

    always @(rst_n or band_req)
        if (rst_n !== 1'b1) begin
            expect_band_held = band_req;
            if (!clock_on)
                record("band_pa loaded with no clock");
        end

    // Comparison, every half cycle between the edges and just after each asynchronous input
    string case_name;
    int errors = 0;
    int reports = 0;

    task automatic report(input string text);
        errors++;
        if (reports < MAX_REPORTS)
            $display("ramp_ctrl_tb: %0t: %s: %s", $time, case_name, text);
        reports++;
    endtask

    task automatic compare();
        if (^{en_pa, band_pa, code} === 1'bx)
            report($sformatf("unknown output en_pa %b band_pa %b code %b", en_pa, band_pa, code));
        else if (en_pa !== expect_en || band_pa !== expect_band || code !== expect_code)
            report($sformatf("en_pa %b band_pa %b code %0d, expected %b %b %0d",
                             en_pa, band_pa, code, expect_en, expect_band, expect_code));
    endtask

    initial begin
        #(PERIOD / 4);
        forever begin
            compare();
            #(PERIOD / 2);
        end
    end

    always @(rst_n or band_req) begin
        #0.1;
        compare();
    end

    // Scenario commands
    task automatic run_cycles(input int count);
        repeat (count) @(posedge clk);
        #(PERIOD / 4 + 0.05);
    endtask

    // Icarus mishandles a case statement on a string, so the names are compared with if
    task automatic set_input(input string name, input int value, input int line);
        if (name == "rst_n")
            rst_n = value[0];
        else if (name == "tx_on")
            tx_on = value[0];
        else if (name == "band_req")
            band_req = value[0];
        else if (name == "level")
            level = value[3:0];
        else if (name == "ramp_sel")
            ramp_sel = value[1:0];
        else if (name == "reg_low")
            reg_low = value[0];
        else
            report($sformatf("line %0d: no input %s", line, name));
    endtask

    function automatic int output_value(input string name);
        if (name == "en_pa")
            return en_pa;
        if (name == "band_pa")
            return band_pa;
        if (name == "code")
            return code;
        return -1;
    endfunction

    task automatic run_case(input string path);
        int file, line, fields, count, commands;
        string text, command, name, value;
        real delay;
        int number, limit, actual;

        case_name = path;
        errors = 0;
        reports = 0;
        file = $fopen(path, "r");
        if (file == 0) begin
            report("cannot open the case");
            return;
        end

        // Start every case in reset with the inputs at 0
        rst_n = 1'b0;
        {tx_on, band_req, level, ramp_sel, reg_low} = '0;
        clock_on = 1'b1;
        $display("ramp_ctrl_tb: %0t: case %s", $time, path);

        line = 0;
        commands = 0;
        while (!$feof(file)) begin
            text = "";
            void'($fgets(text, file));
            line++;
            command = "";
            fields = $sscanf(text, "%s %s %s %d", command, name, value, limit);
            if (fields < 1 || command.len() == 0 || command.substr(0, 0) == "#")
                continue;

            commands++;
            if (command == "set")
                set_input(name, value.atoi(), line);
            else if (command == "run")
                run_cycles(name.atoi());
            else if (command == "delay") begin
                delay = name.atoreal();
                #(delay);
            end else if (command == "clock")
                clock_on = name == "on";
            else if (command == "expect") begin
                number = value == "table" ? int'(level_code(level)) : value.atoi();
                actual = output_value(name);
                if (actual != number)
                    report($sformatf("line %0d: %s is %0d, expected %0d", line, name, actual, number));
            end else if (command == "until") begin
                // Run until an output reaches a value, within a number of cycles
                number = value == "table" ? int'(level_code(level)) : value.atoi();
                count = 0;
                while (output_value(name) != number && count < limit) begin
                    run_cycles(1);
                    count++;
                end
                if (output_value(name) != number)
                    report($sformatf("line %0d: %s did not reach %0d within %0d cycles",
                                     line, name, number, limit));
            end else
                report($sformatf("line %0d: unknown command %s", line, command));
        end
        $fclose(file);
        if (commands == 0)
            report("no commands");
    endtask

    // Run every case of the list, then check what the cases covered
    string required[$] = '{
        "ramp_sel 0", "ramp_sel 1", "ramp_sel 2", "ramp_sel 3",
        "band change with its wait", "no band change", "reg_low wait",
        "tx_on fell at step 5", "rst_n in a hold", "level 0", "level 15",
        "tx_on fell in the band wait", "tx_on fell in the reg_low wait", "band_pa loaded with no clock"
    };

    initial begin
        string list, path;
        int file, failed, passed, found;

        if (!$value$plusargs("cases=%s", list))
            $fatal(1, "ramp_ctrl_tb: give +cases=FILE, a list of case files");
        file = $fopen(list, "r");
        if (file == 0)
            $fatal(1, "ramp_ctrl_tb: cannot open %s", list);

        failed = 0;
        passed = 0;
        while ($fscanf(file, "%s", path) == 1) begin
            run_case(path);
            if (errors == 0) begin
                $display("ramp_ctrl_tb: PASS %s", path);
                passed++;
            end else begin
                $display("ramp_ctrl_tb: FAIL %s, %0d mismatches", path, errors);
                failed++;
            end
        end
        $fclose(file);

        foreach (required[index]) begin
            found = covered_index(required[index]);
            if (found < 0) begin
                $display("ramp_ctrl_tb: FAIL not covered: %s", required[index]);
                failed++;
            end else
                $display("ramp_ctrl_tb: covered %s (%0d)", required[index], covered_count[found]);
        end

        if (passed == 0 || failed != 0)
            $fatal(1, "ramp_ctrl_tb: %0d cases passed, %0d failures", passed, failed);
        $display("ramp_ctrl_tb: PASS, %0d cases", passed);
        $finish;
    end

endmodule
