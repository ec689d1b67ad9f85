// ----------------------------------------------------------------------------
// training_top.sv : two lane logics trained against each other
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

module training_top;
    // ------------------------------------------------------------------------
    // Options
    // ------------------------------------------------------------------------
    integer seed, cycle_limit, lost_after, far_silent, clock_absent;
    integer near_peak_code, far_peak_code, near_only;
    integer trace_file, result_file, plan_file, scan_file;
    string  trace_path, result_path, plan_path, scan_path;
    logic   scanning = 0;                 // the near end's eye scan is running

    initial begin
        if (!$value$plusargs("seed=%d", seed))          seed = 1;
        if (!$value$plusargs("cycles=%d", cycle_limit)) cycle_limit = 400000;
        if (!$value$plusargs("lost=%d", lost_after))    lost_after = 0;
        if (!$value$plusargs("silent=%d", far_silent))  far_silent = 0;
        if (!$value$plusargs("absent=%d", clock_absent)) clock_absent = 0;
        if (!$value$plusargs("near_only=%d", near_only)) near_only = 0;
        if (!$value$plusargs("near_peak=%d", near_peak_code)) near_peak_code = 2;
        if (!$value$plusargs("far_peak=%d", far_peak_code))   far_peak_code = 2;
        if (!$value$plusargs("trace=%s", trace_path))   trace_path = "trace.txt";
        if (!$value$plusargs("result=%s", result_path)) result_path = "result.txt";
        if (!$value$plusargs("scan_plan=%s", plan_path)) plan_path = "";
        if (!$value$plusargs("scan_result=%s", scan_path)) scan_path = "scan.txt";
        trace_file = $fopen(trace_path, "w");
    end

    // ------------------------------------------------------------------------
    // Clocks
    // ------------------------------------------------------------------------
    // Every 2 GHz clock shares one period, as forwarded clocks do, at its own
    // phase. The two configuration clocks are unrelated to them and to each
    // other.
    logic near_config = 0, far_config = 0;
    logic near_tx = 0, near_rx = 0, far_tx = 0, far_rx = 0;
    logic near_clock_on = 1;
    integer near_cycles = 0;

    always #5000 near_config = !near_config;
    always #5150 far_config  = !far_config;

    initial begin
        #60;  forever #250 far_tx = !far_tx;
    end
    initial begin
        #310; forever #250 far_rx = !far_rx;
    end
    initial begin
        #130; forever begin #250 if (near_clock_on) near_tx = !near_tx; end
    end
    initial begin
        #190; forever begin #250 if (near_clock_on) near_rx = !near_rx; end
    end

    always @(posedge near_config) begin
        near_cycles <= near_cycles + 1;
        if (clock_absent) near_clock_on <= 0;
        if (lost_after > 0 && near_cycles >= lost_after) near_clock_on <= 0;
    end

    // ------------------------------------------------------------------------
    // Ends
    // ------------------------------------------------------------------------
    logic        near_reset_n = 1, far_reset_n = 1;
    logic [7:0]  near_address = 0, far_address = 0;
    logic        near_write = 0, far_write = 0;
    logic [31:0] near_write_data = 0, far_write_data = 0, near_read_data, far_read_data;
    logic        near_to_far_request, far_to_near_request;
    logic [2:0]  near_to_far_command, far_to_near_command;
    logic        near_acknowledge, far_acknowledge, far_acknowledge_line;
    logic [7:0]  near_d, far_d, near_rxd, far_rxd;
    logic        near_duty, far_duty, near_wdet, far_wdet;

    // pins that the model reads
    logic        near_mid, far_mid, near_cal, far_cal, near_sela, far_sela, near_selb, far_selb;
    logic        near_load, far_load, near_dacsign, far_dacsign;
    logic [15:0] near_therm, far_therm, near_dacfull, far_dacfull, near_dacpart, far_dacpart;
    logic [6:0]  near_daclsb, far_daclsb;
    logic [2:0]  near_launch, far_launch;
    logic [3:0]  near_dcc, far_dcc;
    logic [1:0]  near_peak, far_peak;
    logic [4:0]  near_step, far_step;
    logic [3:0]  near_fastgain, far_fastgain, near_slowgain, far_slowgain;
    logic [2:0]  near_fasttime, far_fasttime, near_slowtime, far_slowtime;
    logic [2:0]  near_tap, far_tap, near_skewrise, far_skewrise, near_skewfall, far_skewfall;
    logic [23:0] near_trim, far_trim;
    logic [19:0] near_txphase, far_txphase;
    logic [4:0]  near_txdist, far_txdist;
    logic        near_txwen, far_txwen;
    logic [8:0]  near_txref, far_txref;
    logic        near_trace, far_trace;

    // a silent far end never acknowledges
    assign far_acknowledge_line = far_silent ? 1'b0 : far_acknowledge;

    gemtwin_logic #(.LANES(1)) near (
        .config_clock(near_config), .reset_n(near_reset_n),
        .address(near_address), .write(near_write), .write_data(near_write_data),
        .read_data(near_read_data),
        .far_request(near_to_far_request), .far_command(near_to_far_command),
        .far_acknowledge(far_acknowledge_line),
        .near_request(far_to_near_request), .near_command(far_to_near_command),
        .near_acknowledge(near_acknowledge),
        .tx_clock(near_tx), .rx_clock(near_rx), .rxd(near_rxd), .d(near_d), .duty(near_duty),
        .wdet(near_wdet), .txphase(near_txphase), .txdist(near_txdist), .txwen(near_txwen),
        .txref(near_txref),
        .tx_data(32'b0), .tx_word_clock(), .rx_data(), .rx_word_clock(),
        .mid(near_mid), .cal(near_cal), .sela(near_sela), .selb(near_selb), .therm(near_therm),
        .load(near_load), .launch(near_launch), .dcc(near_dcc), .peak(near_peak),
        .step(near_step), .fastgain(near_fastgain), .fasttime(near_fasttime),
        .slowgain(near_slowgain), .slowtime(near_slowtime), .tap(near_tap),
        .skewrise(near_skewrise), .skewfall(near_skewfall), .trim(near_trim),
        .dacsign(near_dacsign), .dacfull(near_dacfull), .dacpart(near_dacpart),
        .daclsb(near_daclsb), .trace(near_trace));

    gemtwin_logic #(.LANES(1)) far (
        .config_clock(far_config), .reset_n(far_reset_n),
        .address(far_address), .write(far_write), .write_data(far_write_data),
        .read_data(far_read_data),
        .far_request(far_to_near_request), .far_command(far_to_near_command),
        .far_acknowledge(near_acknowledge),
        .near_request(near_to_far_request), .near_command(near_to_far_command),
        .near_acknowledge(far_acknowledge),
        .tx_clock(far_tx), .rx_clock(far_rx), .rxd(far_rxd), .d(far_d), .duty(far_duty),
        .wdet(far_wdet), .txphase(far_txphase), .txdist(far_txdist), .txwen(far_txwen),
        .txref(far_txref),
        .tx_data(32'b0), .tx_word_clock(), .rx_data(), .rx_word_clock(),
        .mid(far_mid), .cal(far_cal), .sela(far_sela), .selb(far_selb), .therm(far_therm),
        .load(far_load), .launch(far_launch), .dcc(far_dcc), .peak(far_peak),
        .step(far_step), .fastgain(far_fastgain), .fasttime(far_fasttime),
        .slowgain(far_slowgain), .slowtime(far_slowtime), .tap(far_tap),
        .skewrise(far_skewrise), .skewfall(far_skewfall), .trim(far_trim),
        .dacsign(far_dacsign), .dacfull(far_dacfull), .dacpart(far_dacpart),
        .daclsb(far_daclsb), .trace(far_trace));

    // ------------------------------------------------------------------------
    // Receive paths
    // ------------------------------------------------------------------------
    // Written by the model at every strobe.
    logic [127:0] near_threshold = 0, far_threshold = 0;
    logic [3:0]   near_data_mode = 0, far_data_mode = 0;
    logic [31:0]  near_shift = 0, far_shift = 0;
    logic [31:0]  near_duty_threshold = 0, far_duty_threshold = 0;
    logic [31:0]  near_width_threshold = 0, far_width_threshold = 0;
    integer       near_base, far_base;

    // Only the words of a receive operation are ever counted, and each
    // operation drops its first words, so the front ends draw bits only
    // while one runs.
    logic near_drawing, far_drawing;

    assign near_drawing = near.lanes[0].slice.receive.state != 0;
    assign far_drawing  = far.lanes[0].slice.receive.state != 0;

    front_end #(.SEED(11)) near_front (
        .far_clock(far_tx), .far_d(far_d), .rx_clock(near_rx), .drawing(near_drawing),
        .config_clock(near_config),
        .threshold(near_threshold), .data_mode(near_data_mode), .shift(near_shift),
        .duty_threshold(near_duty_threshold), .width_threshold(near_width_threshold),
        .rxd(near_rxd), .duty(near_duty), .wdet(near_wdet));

    front_end #(.SEED(23)) far_front (
        .far_clock(near_tx), .far_d(near_d), .rx_clock(far_rx), .drawing(far_drawing),
        .config_clock(far_config),
        .threshold(far_threshold), .data_mode(far_data_mode), .shift(far_shift),
        .duty_threshold(far_duty_threshold), .width_threshold(far_width_threshold),
        .rxd(far_rxd), .duty(far_duty), .wdet(far_wdet));

    // The word that the pad's mean follows: a fixed word while the lane
    // sends one, zero for PRBS, which the model takes as balanced.
    logic [31:0] near_fixed_word, far_fixed_word;

    assign near_fixed_word = near.lanes[0].slice.mode == 2'd2 ? near.lanes[0].slice.transmit.word
                                                               : 32'b0;
    assign far_fixed_word  = far.lanes[0].slice.mode == 2'd2 ? far.lanes[0].slice.transmit.word
                                                             : 32'b0;

    // Counts every move of a pin that the model reads.
    integer near_strobe = 0, far_strobe = 0;

    always @(near_mid, far_mid, near_cal, near_sela, near_selb, near_therm, near_launch,
             near_dcc, near_peak, near_step, near_fastgain, near_fasttime, near_slowgain,
             near_slowtime, near_tap, near_skewrise, near_skewfall, near_trim, near_dacsign,
             near_dacfull, near_dacpart, near_daclsb, near_txphase, near_txdist, near_txwen,
             near_txref, near_fixed_word, scanning)
        near_strobe = near_strobe + 1;

    always @(far_mid, near_mid, far_cal, far_sela, far_selb, far_therm, far_launch,
             far_dcc, far_peak, far_step, far_fastgain, far_fasttime, far_slowgain,
             far_slowtime, far_tap, far_skewrise, far_skewfall, far_trim, far_dacsign,
             far_dacfull, far_dacpart, far_daclsb, far_txphase, far_txdist, far_txwen,
             far_txref, far_fixed_word)
        far_strobe = far_strobe + 1;

    // ------------------------------------------------------------------------
    // Trace
    // ------------------------------------------------------------------------
    always @(posedge near_config)
        if (near_trace) begin
            $fwrite(trace_file, "near %0d %0d %0d %0d ", near_cycles, near.control.current_step,
                    near.lanes[0].slice.rot_code, near.lanes[0].slice.codes.launch_binary);
            $fwrite(trace_file, "%0d %0d %0d %0d %0d %0d %0d %0d ", near_step, near_fastgain,
                    near_fasttime, near_slowgain, near_slowtime, near_tap, near_skewrise,
                    near_skewfall);
            $fwrite(trace_file, "%0d %0d %0d %0d %0d %0d ",
                    $signed(near.lanes[0].slice.dac_code), near_dcc,
                    near_trim, near.control.measure_count, near.control.measure_failed, near_mid);
            $fwrite(trace_file, "%0d %0d %0d\n", near_txphase, near_txdist, near_txref);
        end

    always @(posedge far_config)
        if (far_trace) begin
            $fwrite(trace_file, "far %0d %0d %0d %0d ", near_cycles, far.control.current_step,
                    far.lanes[0].slice.rot_code, far.lanes[0].slice.codes.launch_binary);
            $fwrite(trace_file, "%0d %0d %0d %0d %0d %0d %0d %0d ", far_step, far_fastgain,
                    far_fasttime, far_slowgain, far_slowtime, far_tap, far_skewrise,
                    far_skewfall);
            $fwrite(trace_file, "%0d %0d %0d %0d %0d %0d ",
                    $signed(far.lanes[0].slice.dac_code), far_dcc,
                    far_trim, far.control.measure_count, far.control.measure_failed, far_mid);
            $fwrite(trace_file, "%0d %0d %0d\n", far_txphase, far_txdist, far_txref);
        end

    // ------------------------------------------------------------------------
    // Register bus
    // ------------------------------------------------------------------------
    task automatic near_register(input logic [7:0] address, input logic [31:0] data);
        @(negedge near_config);
        near_address = address; near_write_data = data; near_write = 1;
        @(negedge near_config);
        near_write = 0;
    endtask

    task automatic far_register(input logic [7:0] address, input logic [31:0] data);
        @(negedge far_config);
        far_address = address; far_write_data = data; far_write = 1;
        @(negedge far_config);
        far_write = 0;
    endtask

    task automatic near_read(input logic [7:0] address, output logic [31:0] data);
        @(negedge near_config);
        near_address = address;
        @(negedge near_config);
        @(negedge near_config);
        data = near_read_data;
    endtask

    task automatic far_read(input logic [7:0] address, output logic [31:0] data);
        @(negedge far_config);
        far_address = address;
        @(negedge far_config);
        @(negedge far_config);
        data = far_read_data;
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    logic        finished = 0, overrun = 0;
    logic [31:0] value;
    integer      cycles_used;

    // reset falls after time zero, so every process sees the edge
    initial begin
        #1;
        near_reset_n = 0;
        far_reset_n  = 0;
        repeat (8) @(posedge near_config);
        near_reset_n = 1;
        far_reset_n  = 1;
        repeat (4) @(posedge near_config);

        // peak from the model, the other fields of the word at their reset values
        near_register(8'h81, {3'b0, 5'd16, 6'b0, 2'(near_peak_code), 4'd8, 12'b0});
        far_register(8'h81, {3'b0, 5'd16, 6'b0, 2'(far_peak_code), 4'd8, 12'b0});
        far_register(8'h00, 32'h0000_0000);         // follower
        fork
            near_register(8'h00, near_only ? 32'h0000_000B : 32'h0000_0003);  // leader, start
            far_register(8'h00, 32'h0000_0001);     // start, waits for the leader
        join

        // the leader ends after the far end reports done or misses a handshake
        cycles_used = 0;
        while (!near.control.finished && cycles_used < cycle_limit) begin
            @(posedge near_config);
            cycles_used = cycles_used + 1;
        end
        overrun = !near.control.finished;
        $fclose(trace_file);

        result_file = $fopen(result_path, "w");
        $fwrite(result_file, "overrun %0d\ncycles %0d\n", overrun, near_cycles);
        near_read(8'h01, value); $fwrite(result_file, "near 1 %0d\n", value);
        near_read(8'h09, value); $fwrite(result_file, "near 9 %0d\n", value);
        for (int index = 0; index < 8; index++) begin
            near_read(8'h80 + index, value);
            $fwrite(result_file, "near %0d %0d\n", 128 + index, value);
        end
        far_read(8'h01, value); $fwrite(result_file, "far 1 %0d\n", value);
        far_read(8'h09, value); $fwrite(result_file, "far 9 %0d\n", value);
        for (int index = 0; index < 8; index++) begin
            far_read(8'h80 + index, value);
            $fwrite(result_file, "far %0d %0d\n", 128 + index, value);
        end
        $fclose(result_file);

        // eye scan of the near lane, one sweep a line of the plan
        if (plan_path != "" && !overrun) begin
            integer lane, rot_low, rot_high, rot_step, dac_low, dac_high, dac_step, dwell;
            integer fields, sweep, points, polls;
            plan_file = $fopen(plan_path, "r");
            scan_file = $fopen(scan_path, "w");
            sweep = 0;
            scanning = 1;
            while (!$feof(plan_file)) begin
                fields = $fscanf(plan_file, "%d %d %d %d %d %d %d %d\n", lane, rot_low,
                                 rot_high, rot_step, dac_low, dac_high, dac_step, dwell);
                if (fields == 8) begin
                    near_register(8'h0A, {4'b0, 4'(lane), 4'b0, 4'(dac_step), 8'(dac_high),
                                          8'(dac_low)});
                    near_register(8'h0B, {12'b0, 4'(rot_step), 1'b0, 7'(rot_high), 1'b0,
                                          7'(rot_low)});
                    near_register(8'h0C, 32'(dwell));
                    near_register(8'h0E, 32'd1);
                    points = 0;
                    polls = 0;
                    value = 32'h40;
                    while (value[6] && polls < cycle_limit) begin
                        near_read(8'h0D, value);
                        polls = polls + 1;
                        if (value[31]) begin
                            $fwrite(scan_file, "%0d %0d %0d %0d\n", sweep, $signed(value[30:24]),
                                    $signed(value[23:16]), value[15:0]);
                            near_register(8'h0D, 32'd0);
                            points = points + 1;
                        end
                        near_read(8'h01, value);
                    end
                    $fwrite(scan_file, "end %0d %0d %0d\n", sweep, points, value[7]);
                    sweep = sweep + 1;
                end else if (fields > 0) begin
                    $fwrite(scan_file, "unread plan line %0d\n", sweep);
                end
            end
            scanning = 0;
            $fclose(plan_file);
            $fclose(scan_file);
        end
        finished = 1;
    end
endmodule
