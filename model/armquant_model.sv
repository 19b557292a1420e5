// Real-number model of the Armquant analog top, one clock cycle a step.
//
// At each CLK rising edge the selected latch decides, and in the CLK-low
// window that follows a low decision adds one charge to the tank. Every
// figure comes from the block sweeps' parameter file for one corner, which
// load_params() reads before the first edge.

`timescale 1ns / 1ps

module armquant_model #(
    parameter real TankF = 1e-6,
    parameter real EsrOhm = 20e-3,
    // The bench reference is 3.0 V through 50 ohm into the 80 kOhm ladder,
    // so every tap sits 0.06 % below code/16 x 3.0 V (0.82 mV at code 7).
    parameter real LadderV = 3.0 * 80e3 / (80e3 + 50.0),
    parameter real FireDelayNs = 3.0,
    parameter real WindowNs = 240.0,
    parameter real DecDelayNs = 2.0,
    parameter real EchoDelayNs = 5.0
) (
    input  logic       clk,
    input  logic [3:0] tap,
    input  logic [5:0] trim,
    input  logic [1:0] rng,
    input  logic [4:0] seg,
    input  logic       cal,
    input  logic       hlu,
    input  logic       hld,
    input  logic       seln,
    input  logic       selp,
    input  logic       reg_en,
    input  real        load,
    output logic       dec,
    output logic       echo,
    output real        vout
);

    // Block figures, in SI units
    string corner;
    real   vin_corner, vddl;
    real   offset_v[1:14];
    real   trim7_v[0:63];
    real   half7_v;
    real   charge_c[1:14];
    real   vout_points[0:13], vout_charge[0:13];
    real   vin_points[0:2], vin_charge[0:2];
    real   energy_idle_j;
    real   energy_charge_j[1:14];
    real   noise_v;
    bit    loaded = 1'b0;

    // Bench controls
    real    vin;
    bit     noise_on = 1'b0;
    integer seed = 1;

    // Loop state and running sums
    real  tank_v = 0.0;
    real  load_a = 0.0;
    real  charge_a = 0.0;
    real  t_last = 0.0;
    real  vout_integral = 0.0;
    real  energy_j = 0.0;
    real  core_energy_j = 0.0;
    real  vout_min, vout_max;
    int   decisions = 0;
    int   charges = 0;
    int   unmodelled = 0;
    real  fire_time = 0.0;
    real  fire_integral = 0.0;
    event fired;

    logic decision = 1'b0;
    logic decided_in_cal = 1'b0;

    // Tables the block sweeps ran with, copies of the controller's
    function automatic logic [1:0] fine_range(input int code);
        case (code)
            1, 14:             return 2'd0;
            2, 12, 13:         return 2'd1;
            3, 4, 5, 6, 7, 11: return 2'd2;
            default:           return 2'd3;
        endcase
    endfunction

    function automatic int segment_units(input int code);
        case (code)
            1, 2, 3:           return 12;
            4, 5, 6, 7:        return 13;
            8, 9:              return 14;
            10:                return 15;
            11:                return 16;
            12:                return 18;
            13:                return 21;
            14:                return 26;
            default:           return 0;
        endcase
    endfunction

    function automatic real tap_v(input int code);
        return code * LadderV / 16.0;
    endfunction

    // Trip point against the tap. Code 7 takes the transistors' own trim
    // transfer, so its search walks their trip points and ends on the trim
    // code that they reach. Another code takes the same transfer shifted so
    // that it passes through that code's own centre-code offset. Its steps
    // are code 7's, since the sweeps give no other code's steps, and code 7
    // has the largest trim step that the trim bench measures at tt. Each
    // half-LSB element moves the trip point by half7, down for hld and up
    // for hlu.
    function automatic real trip_offset_v(input int code, input int trim_code,
                                          input logic lower, input logic upper);
        real centred;
        if (code == 7) centred = trim7_v[trim_code] + half7_v;
        else centred = offset_v[code] + trim7_v[trim_code] - trim7_v[32];
        return centred - (lower ? half7_v : 0.0) + (upper ? half7_v : 0.0);
    endfunction

    function automatic real lsb_max_v();
        real step = 0.0;
        for (int t = 0; t < 63; t++)
            if (trim7_v[t + 1] - trim7_v[t] > step) step = trim7_v[t + 1] - trim7_v[t];
        return step;
    endfunction

    // The latch that the tap's code uses, selected alone, at the fine range
    // that the records were swept at
    function automatic logic modelled(input int code, input logic p, input logic n,
                                      input logic [1:0] range_code);
        if (code < 1 || code > 14) return 1'b0;
        if (code <= 7 ? !(p && !n) : !(n && !p)) return 1'b0;
        return range_code == fine_range(code);
    endfunction

    function automatic real regulation_offset_v();
        return trip_offset_v(tap, trim, hld, hlu);
    endfunction

    // Piecewise-linear lookups, flat below the first point (the switch is in
    // saturation there) and extended along the last segment above, never
    // below zero
    function automatic real along(input real x, input real x0, input real y0,
                                  input real x1, input real y1);
        real y = y0 + (y1 - y0) * (x - x0) / (x1 - x0);
        return y > 0.0 ? y : 0.0;
    endfunction

    function automatic real charge_at_vout(input real volts);
        int i = 0;
        if (volts <= vout_points[0]) return vout_charge[0];
        while (i < 12 && volts > vout_points[i + 1]) i++;
        return along(volts, vout_points[i], vout_charge[i], vout_points[i + 1], vout_charge[i + 1]);
    endfunction

    function automatic real charge_at_vin(input real volts);
        int i = 0;
        if (volts <= vin_points[0]) return vin_charge[0];
        while (i < 1 && volts > vin_points[i + 1]) i++;
        return along(volts, vin_points[i], vin_charge[i], vin_points[i + 1], vin_charge[i + 1]);
    endfunction

    // Charge of one window at the present VOUT and VIN. The code's record
    // is scaled by the enabled units against the units it was swept with,
    // by the code-7 charge against VOUT and by the code-7 charge against VIN.
    function automatic real charge_now();
        int  code = tap;
        real q;
        if (code < 1 || code > 14 || seg == 5'd0) return 0.0;
        q = charge_c[code] * real'(seg) / real'(segment_units(code));
        q = q * charge_at_vout(tank_v) / charge_at_vout(tap_v(code));
        q = q * charge_at_vin(vin) / charge_at_vin(vin_corner);
        return q;
    endfunction

    function automatic real vout_now();
        if (tank_v <= 0.0 && charge_a <= load_a) return 0.0;
        return tank_v + (charge_a - load_a) * EsrOhm;
    endfunction

    function automatic void note_vout();
        vout = vout_now();
        if (vout < vout_min) vout_min = vout;
        if (vout > vout_max) vout_max = vout;
    endfunction

    task automatic reset_extremes();
        vout_min = vout_now();
        vout_max = vout_min;
    endtask

    task automatic preset(input real volts);
        advance();
        tank_v = volts;
        note_vout();
    endtask

    // Tank from the last event to now, with the currents held since then.
    // A load cannot pull the tank below 0 V, so the tank stops there.
    task automatic advance();
        real now = $realtime * 1e-9;
        real dt = now - t_last;
        real slope = (charge_a - load_a) / TankF;
        real step_v = (charge_a - load_a) * EsrOhm;
        real end_v = tank_v + slope * dt;
        if (dt <= 0.0) return;
        if (end_v < 0.0) begin
            real to_zero = tank_v / -slope;
            vout_integral += (tank_v / 2.0 + step_v) * to_zero;
            end_v = 0.0;
        end else vout_integral += ((tank_v + end_v) / 2.0 + step_v) * dt;
        tank_v = end_v;
        t_last = now;
        note_vout();
    endtask

    always @(load) begin
        advance();
        load_a = load;
        note_vout();
    end

    // Decision
    always @(posedge clk) begin
        real vtap, noise;
        advance();
        if (!loaded) $fatal(1, "model: CLK runs before the parameter file was read");
        energy_j += energy_idle_j;
        core_energy_j += energy_idle_j;
        decided_in_cal = cal;
        if (!selp && !seln) decision = 1'b0;
        else if (!modelled(tap, selp, seln, rng)) begin
            // The records hold no trip point for this state.
            if (unmodelled == 0)
                $display("model: at %.2f us no record holds tap %0d with selp %b, seln %b, range %0d",
                         $realtime / 1000.0, tap, selp, seln, rng);
            unmodelled++;
            decision = 1'bx;
        end else begin
            vtap = tap_v(tap);
            noise = noise_on ? $dist_normal(seed, 0, $rtoi(noise_v * 1e9)) * 1e-9 : 0.0;
            decision = (cal ? vtap : vout_now()) + noise < vtap + trip_offset_v(tap, trim, hld, hlu);
            decisions++;
        end
        dec <= #(DecDelayNs) decision;
    end

    always @(clk) echo <= #(EchoDelayNs) clk;

    // Charge window. The controller's outputs change at the falling edge and
    // are read after it. No charge follows a decision made with cal high.
    always @(negedge clk) begin
        real q;
        #(FireDelayNs);
        if (decision === 1'b1 && !decided_in_cal && reg_en === 1'b1 && modelled(tap, selp, seln, rng)) begin
            advance();
            q = charge_now();
            energy_j += q * vin + energy_charge_j[tap] - charge_c[tap] * vin_corner;
            core_energy_j += energy_charge_j[tap] - charge_c[tap] * vin_corner;
            charges++;
            fire_time = $realtime * 1e-9;
            fire_integral = vout_integral;
            charge_a = q / (WindowNs * 1e-9);
            note_vout();
            -> fired;
            #(WindowNs);
            advance();
            charge_a = 0.0;
            note_vout();
        end
    end

    // Parameter file

    function automatic string strip(input string line);
        for (int i = 0; i < line.len(); i++)
            if (line[i] == "#") return line.substr(0, i - 1);
        return line;
    endfunction

    // A field is a number only if the whole of it is read as one.
    function automatic logic is_real(input string text);
        real value;
        string rest;
        return $sscanf(text, "%f%s", value, rest) == 1;
    endfunction

    function automatic logic is_int(input string text);
        int value;
        string rest;
        return $sscanf(text, "%d%s", value, rest) == 1;
    endfunction

    function automatic real real_of(input string text);
        real value;
        void'($sscanf(text, "%f", value));
        return value;
    endfunction

    function automatic int int_of(input string text);
        int value;
        void'($sscanf(text, "%d", value));
        return value;
    endfunction

    task automatic load_params(input string path, output int errors);
        int    handle, line_number, fields, key;
        string line, name, first, second, extra;
        real   value, x;
        int    seen_offset[1:14], seen_trim[0:63], seen_charge[1:14], seen_energy[1:14];
        int    seen_corner, seen_vin, seen_vddl, seen_half, seen_idle, seen_noise;
        int    vout_count, vin_count;

        errors = 0;
        seen_corner = 0; seen_vin = 0; seen_vddl = 0; seen_half = 0; seen_idle = 0; seen_noise = 0;
        vout_count = 0; vin_count = 0;
        foreach (seen_offset[i]) begin
            seen_offset[i] = 0;
            seen_charge[i] = 0;
            seen_energy[i] = 0;
        end
        foreach (seen_trim[i]) seen_trim[i] = 0;

        handle = $fopen(path, "r");
        if (handle == 0) begin
            $display("model: cannot read the parameter file '%s'", path);
            errors = 1;
            return;
        end
        line_number = 0;
        while ($fgets(line, handle)) begin
            line_number++;
            line = strip(line);
            name = ""; first = ""; second = ""; extra = "";
            fields = $sscanf(line, "%s %s %s %s", name, first, second, extra);
            if (fields <= 0) continue;
            // Icarus cannot take a string as a case expression.
            if (name == "corner") begin
                if (fields != 2) fields = -1;
                else begin
                    corner = first;
                    seen_corner++;
                end
            end else if (name == "vin" || name == "vddl" || name == "half7" || name == "energy_idle"
                         || name == "noise_uv") begin
                if (fields != 2 || !is_real(first)) fields = -1;
                else begin
                    value = real_of(first);
                    if (name == "vin") begin vin_corner = value; seen_vin++; end
                    else if (name == "vddl") begin vddl = value; seen_vddl++; end
                    else if (name == "half7") begin half7_v = value * 1e-3; seen_half++; end
                    else if (name == "energy_idle") begin energy_idle_j = value; seen_idle++; end
                    else begin noise_v = value * 1e-6; seen_noise++; end
                end
            end else if (name == "offset" || name == "charge" || name == "energy_charge" || name == "trim7") begin
                key = is_int(first) ? int_of(first) : -1;
                if (fields != 3 || !is_real(second) || key < (name == "trim7" ? 0 : 1)
                        || key > (name == "trim7" ? 63 : 14))
                    fields = -1;
                else begin
                    value = real_of(second);
                    if (name == "offset") begin offset_v[key] = value * 1e-3; seen_offset[key]++; end
                    else if (name == "charge") begin charge_c[key] = value; seen_charge[key]++; end
                    else if (name == "trim7") begin trim7_v[key] = value * 1e-3; seen_trim[key]++; end
                    else begin energy_charge_j[key] = value; seen_energy[key]++; end
                end
            end else if (name == "charge_vout") begin
                if (fields != 3 || !is_real(first) || !is_real(second)) fields = -1;
                else begin
                    x = real_of(first);
                    for (int i = 0; i < vout_count && i < 14; i++)
                        if (vout_points[i] == x) begin
                            $display("model: %s:%0d: charge_vout at %g V repeated", path, line_number, x);
                            errors++;
                        end
                    if (vout_count < 14) begin
                        vout_points[vout_count] = x;
                        vout_charge[vout_count] = real_of(second);
                    end
                    vout_count++;
                end
            end else if (name == "charge_vin") begin
                if (fields != 3 || !is_real(first) || !is_real(second)) fields = -1;
                else begin
                    x = real_of(first);
                    for (int i = 0; i < vin_count && i < 3; i++)
                        if (vin_points[i] == x) begin
                            $display("model: %s:%0d: charge_vin at %g V repeated", path, line_number, x);
                            errors++;
                        end
                    if (vin_count < 3) begin
                        vin_points[vin_count] = x;
                        vin_charge[vin_count] = real_of(second);
                    end
                    vin_count++;
                end
            end else fields = -1;
            if (fields < 0) begin
                $display("model: %s:%0d: cannot parse '%s'", path, line_number, line);
                errors++;
            end
        end
        $fclose(handle);

        // Every record present exactly once
        if (seen_corner != 1) begin $display("model: %s: %0d corner records, not 1", path, seen_corner); errors++; end
        if (seen_vin != 1) begin $display("model: %s: %0d vin records, not 1", path, seen_vin); errors++; end
        if (seen_vddl != 1) begin $display("model: %s: %0d vddl records, not 1", path, seen_vddl); errors++; end
        if (seen_half != 1) begin $display("model: %s: %0d half7 records, not 1", path, seen_half); errors++; end
        if (seen_idle != 1) begin $display("model: %s: %0d energy_idle records, not 1", path, seen_idle); errors++; end
        if (seen_noise != 1) begin $display("model: %s: %0d noise_uv records, not 1", path, seen_noise); errors++; end
        for (int c = 1; c <= 14; c++) begin
            if (seen_offset[c] != 1) begin $display("model: %s: %0d offset records for code %0d, not 1", path, seen_offset[c], c); errors++; end
            if (seen_charge[c] != 1) begin $display("model: %s: %0d charge records for code %0d, not 1", path, seen_charge[c], c); errors++; end
            if (seen_energy[c] != 1) begin $display("model: %s: %0d energy_charge records for code %0d, not 1", path, seen_energy[c], c); errors++; end
        end
        for (int t = 0; t < 64; t++)
            if (seen_trim[t] != 1) begin $display("model: %s: %0d trim7 records for trim %0d, not 1", path, seen_trim[t], t); errors++; end
        if (vout_count != 14) begin $display("model: %s: %0d charge_vout records, not 14", path, vout_count); errors++; end
        if (vin_count != 3) begin $display("model: %s: %0d charge_vin records, not 3", path, vin_count); errors++; end
        if (errors > 0) return;

        // Lookups need rising abscissae.
        for (int i = 0; i < 14; i++)
            for (int j = 0; j < 13 - i; j++)
                if (vout_points[j] > vout_points[j + 1]) begin
                    x = vout_points[j]; vout_points[j] = vout_points[j + 1]; vout_points[j + 1] = x;
                    x = vout_charge[j]; vout_charge[j] = vout_charge[j + 1]; vout_charge[j + 1] = x;
                end
        for (int i = 0; i < 3; i++)
            for (int j = 0; j < 2 - i; j++)
                if (vin_points[j] > vin_points[j + 1]) begin
                    x = vin_points[j]; vin_points[j] = vin_points[j + 1]; vin_points[j + 1] = x;
                    x = vin_charge[j]; vin_charge[j] = vin_charge[j + 1]; vin_charge[j + 1] = x;
                end

        // Values that would make the loop meaningless
        if (vin_corner <= 0.0) begin $display("model: %s: vin %g V", path, vin_corner); errors++; end
        if (half7_v <= 0.0) begin $display("model: %s: half7 %g mV is not a step down", path, half7_v * 1e3); errors++; end
        if (noise_v < 0.0) begin $display("model: %s: noise_uv %g", path, noise_v * 1e6); errors++; end
        for (int c = 1; c <= 14; c++) begin
            if (charge_c[c] <= 0.0) begin $display("model: %s: charge %g C at code %0d", path, charge_c[c], c); errors++; end
            if (energy_charge_j[c] < charge_c[c] * vin_corner) begin
                $display("model: %s: energy_charge at code %0d is below its charge times vin", path, c);
                errors++;
            end
        end
        for (int i = 0; i < 14; i++)
            if (vout_charge[i] <= 0.0) begin $display("model: %s: charge_vout %g C", path, vout_charge[i]); errors++; end
        for (int i = 0; i < 3; i++)
            if (vin_charge[i] <= 0.0) begin $display("model: %s: charge_vin %g C", path, vin_charge[i]); errors++; end
        if (errors > 0) return;

        vin = vin_corner;
        loaded = 1'b1;
        reset_extremes();

        // Code 7's centre-code offset is in the file twice, in its own record
        // and through the trim transfer, so show how far the two lie apart.
        $display("model: %s: corner %s, code-7 offset %.3f mV, trim transfer at code 32 plus half7 %.3f mV",
                 path, corner, offset_v[7] * 1e3, (trim7_v[32] + half7_v) * 1e3);
    endtask

endmodule
