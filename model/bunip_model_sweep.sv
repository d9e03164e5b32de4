// ============================================================================
// bunip_model_sweep.sv  model under a table of tank and level drives
// ============================================================================

`timescale 1ns/1ps

module bunip_model_sweep;

    localparam int  PARAMETER_COUNT = 20;
    localparam int  DRIVE_ROWS      = 4096;
    localparam real STEP_NS         = 500.0;

    // ------------------------------------------------------------------------
    // Model and its inputs
    // ------------------------------------------------------------------------

    logic rst_n, fault, ref_ok;
    real  rp_ohm, amp_force_v, v_lev;
    real  i_osc_a, g_osc, rp_chip_ohm, c_tank_f, f_tank_hz;
    real  e_rect_100, e_rect_200, e_rect_300, e_rect_400;
    real  f_pole1_hz, f_pole2_hz;
    real  k_trip, k_release, e_repl_trip_v, e_repl_release_v, v_comp_offset;
    real  f_clk_hz, i_off_a, i_on_a;
    real  amp_v, level_v, trough_v, threshold_v, i_out_a;
    logic det, clk, out_on;

    bunip_model #(.STEP_NS(STEP_NS)) model (.*);

    // ------------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------------

    // One "name value" line a parameter. Every parameter must be given once,
    // and an unknown name stops the run.
    task automatic read_parameters(input reg [8*256:1] path);
        int           file, count, found;
        reg [8*32:1]  name;
        real          value;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open parameter file %s", path);
        found = 0;
        while (!$feof(file)) begin
            count = $fscanf(file, "%s %g\n", name, value);
            if (count == -1) break;
            if (count != 2) $fatal(1, "unreadable line in %s", path);
            found++;
            case (name)
                "i_osc_a":          i_osc_a = value;
                "g_osc":            g_osc = value;
                "rp_chip_ohm":      rp_chip_ohm = value;
                "c_tank_f":         c_tank_f = value;
                "f_tank_hz":        f_tank_hz = value;
                "e_rect_100":       e_rect_100 = value;
                "e_rect_200":       e_rect_200 = value;
                "e_rect_300":       e_rect_300 = value;
                "e_rect_400":       e_rect_400 = value;
                "f_pole1_hz":       f_pole1_hz = value;
                "f_pole2_hz":       f_pole2_hz = value;
                "k_trip":           k_trip = value;
                "k_release":        k_release = value;
                "e_repl_trip_v":    e_repl_trip_v = value;
                "e_repl_release_v": e_repl_release_v = value;
                "v_comp_offset":    v_comp_offset = value;
                "f_clk_hz":         f_clk_hz = value;
                "i_off_a":          i_off_a = value;
                "i_on_a":           i_on_a = value;
                "v_lev":            v_lev = value;
                default:            $fatal(1, "unknown parameter %s in %s", name, path);
            endcase
        end
        $fclose(file);
        if (found != PARAMETER_COUNT)
            $fatal(1, "%s gives %0d parameters, not %0d", path, found, PARAMETER_COUNT);
    endtask

    // ------------------------------------------------------------------------
    // Drive table
    // ------------------------------------------------------------------------

    // Rows of "time_s rp_ohm amp_force_v v_lev", rising in time; the bench
    // interpolates linearly between rows and ends at the last one.
    real drive_time [DRIVE_ROWS];
    real drive_rp   [DRIVE_ROWS];
    real drive_amp  [DRIVE_ROWS];
    real drive_lev  [DRIVE_ROWS];
    int  drive_count;

    task automatic read_drive(input reg [8*256:1] path);
        int file, count;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open drive file %s", path);
        drive_count = 0;
        while (!$feof(file)) begin
            if (drive_count == DRIVE_ROWS) $fatal(1, "%s has more than %0d rows", path, DRIVE_ROWS);
            count = $fscanf(file, "%g %g %g %g\n", drive_time[drive_count], drive_rp[drive_count],
                            drive_amp[drive_count], drive_lev[drive_count]);
            if (count == -1) break;
            if (count != 4) $fatal(1, "unreadable row %0d in %s", drive_count + 1, path);
            if (drive_count > 0 && drive_time[drive_count] <= drive_time[drive_count - 1])
                $fatal(1, "times do not rise at row %0d of %s", drive_count + 1, path);
            drive_count++;
        end
        $fclose(file);
        if (drive_count < 2) $fatal(1, "%s needs at least two rows", path);
    endtask

    function automatic real between(input real time_s, input int row, input real first, input real second);
        return first + (second - first) * (time_s - drive_time[row]) / (drive_time[row + 1] - drive_time[row]);
    endfunction

    task automatic apply_drive(input real time_s);
        int row;
        row = 0;
        while (row < drive_count - 2 && time_s > drive_time[row + 1]) row++;
        rp_ohm      = between(time_s, row, drive_rp[row], drive_rp[row + 1]);
        amp_force_v = between(time_s, row, drive_amp[row], drive_amp[row + 1]);
        v_lev       = between(time_s, row, drive_lev[row], drive_lev[row + 1]);
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------

    // Each edge of det and out_on is printed with the drives and levels at
    // that time, and "end" closes a run that reached the last row.
    task automatic report(input reg [8*8:1] signal, input logic level);
        $display("%0s %0d %.9e %.9e %.9e %.9e %.9e %.9e %.9e", signal, level, $realtime * 1e-9,
                 amp_v, rp_ohm, v_lev, level_v, trough_v, threshold_v);
    endtask

    always @(det)    report("det", det);
    always @(out_on) report("out_on", out_on);

    initial begin
        reg [8*256:1] parameter_path, drive_path;
        if (!$value$plusargs("parameters=%s", parameter_path)) $fatal(1, "no +parameters= file");
        if (!$value$plusargs("drive=%s", drive_path)) $fatal(1, "no +drive= file");
        read_parameters(parameter_path);
        read_drive(drive_path);

        // reset released after the first microsecond, coil and references sound
        rst_n  = 1'b0;
        fault  = 1'b0;
        ref_ok = 1'b1;
        apply_drive(0.0);
        #1000 rst_n = 1'b1;

        while ($realtime * 1e-9 < drive_time[drive_count - 1]) begin
            apply_drive($realtime * 1e-9);
            #(STEP_NS);
        end
        $display("end %.9e", $realtime * 1e-9);
        $finish(0);
    end

endmodule
