// Real-number model of the DAC macro

`timescale 1ns / 1ps

module dac_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic [7:0] code,
    output real        outp,
    output real        outn,
    output real        mean_p,
    output real        mean_n
);

    localparam int CELLS = 34;
    localparam int SIDES = 2;
    localparam int P = 0;
    localparam int N = 1;

    // Step through the switching window
    // Each step carries the exact mean of every share over it, so the period means move
    // little with the step, which mainly shapes the waveform in between.
    localparam real STEP = 100e-12;

    logic [30:0] therm;
    logic [2:0]  bin;

    // Output network of each side: load to its supply, node capacitance with no cell on it and per unit on it
    real vref;
    real v_supply [SIDES];
    real r_load [SIDES];
    real c_base [SIDES];
    real c_unit [SIDES];

    // Cell current into each side at vref, and its slope with the output voltage
    real i_cell [SIDES][CELLS];
    real g_cell [SIDES][CELLS];

    // Step-equivalent instant and ramp width of each transition, from the falling clk edge
    real on_delay   [SIDES][CELLS];
    real on_width   [SIDES][CELLS];
    real off_delay  [SIDES][CELLS];
    real off_width  [SIDES][CELLS];

    // State of the last update
    logic [CELLS-1:0] steer_n = '0;
    logic [CELLS-1:0] changed = '0;
    logic             powered = 1'b0;
    real              v [SIDES];
    real              last_edge = -1.0;
    real              base_conductance [SIDES];
    real              base_source [SIDES];
    real              base_units [SIDES];
    int               moving = 0;
    logic             arriving [SIDES][CELLS];
    real              ramp_delay [SIDES][CELLS];
    real              ramp_width [SIDES][CELLS];
    real              moving_g [SIDES][CELLS];
    real              moving_i [SIDES][CELLS];
    real              moving_units [CELLS];

    dac_decoder decoder (.clk, .rst_n, .code, .therm, .bin);

    // Read the fitted parameters
    initial begin : read_parameters
        reg [8*256-1:0] path;
        reg [8*32-1:0] name;
        integer file, found, index, count, size, kind;
        real value;
        bit seen [11][SIDES * CELLS];

        if (!$value$plusargs("params=%s", path))
            $fatal(1, "dac_model: no +params=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "dac_model: cannot open %0s", path);
        count = 0;
        while (!$feof(file)) begin
            found = $fscanf(file, "%s %d %g\n", name, index, value);
            if (found != 3)
                $fatal(1, "dac_model: unreadable line after %0d values in %0s", count, path);

            // Refuse a repeated or out-of-range index, so that no parameter stays unset
            case (name)
                "vref":      begin kind = 0;  size = 1; end
                "v_supply":  begin kind = 1;  size = SIDES; end
                "r_load":    begin kind = 2;  size = SIDES; end
                "c_base":    begin kind = 3;  size = SIDES; end
                "c_unit":    begin kind = 4;  size = SIDES; end
                "i_cell":    begin kind = 5;  size = SIDES * CELLS; end
                "g_cell":    begin kind = 6;  size = SIDES * CELLS; end
                "on_delay":  begin kind = 7;  size = SIDES * CELLS; end
                "on_width":  begin kind = 8;  size = SIDES * CELLS; end
                "off_delay": begin kind = 9;  size = SIDES * CELLS; end
                "off_width": begin kind = 10; size = SIDES * CELLS; end
                default:     $fatal(1, "dac_model: unknown parameter %0s", name);
            endcase
            if (index < 0 || index >= size)
                $fatal(1, "dac_model: index %0d of %0s out of range", index, name);
            if (seen[kind][index])
                $fatal(1, "dac_model: %0s %0d given twice in %0s", name, index, path);
            seen[kind][index] = 1'b1;

            case (name)
                "vref":      vref = value;
                "v_supply":  v_supply[index] = value;
                "r_load":    r_load[index] = value;
                "c_base":    c_base[index] = value;
                "c_unit":    c_unit[index] = value;
                "i_cell":    i_cell[index / CELLS][index % CELLS] = value;
                "g_cell":    g_cell[index / CELLS][index % CELLS] = value;
                "on_delay":  on_delay[index / CELLS][index % CELLS] = value;
                "on_width":  on_width[index / CELLS][index % CELLS] = value;
                "off_delay": off_delay[index / CELLS][index % CELLS] = value;
                "off_width": off_width[index / CELLS][index % CELLS] = value;
            endcase
            count++;
        end
        $fclose(file);

        // One scalar, four per side, six tables of both sides
        if (count != 1 + 4 * SIDES + 6 * SIDES * CELLS)
            $fatal(1, "dac_model: %0s holds %0d values, expected %0d", path, count,
                   1 + 4 * SIDES + 6 * SIDES * CELLS);
        v[P] = v_supply[P];
        v[N] = v_supply[N];
        outp = v[P];
        outn = v[N];
        mean_p = v[P];
        mean_n = v[N];
    end

    function real lesser(input real a, input real b);
        return a < b ? a : b;
    endfunction

    function real greater(input real a, input real b);
        return a > b ? a : b;
    endfunction

    // Units of cell k: 31 unary cells of 8, then 4, 2 and 1
    function real units_of(input int k);
        return k < 31 ? 8.0 : (k == 31 ? 4.0 : (k == 32 ? 2.0 : 1.0));
    endfunction

    // Integral of a ramp clamped to 0..1, for exact step averages
    function real ramp_area(input real x);
        if (x <= 0.0)
            return 0.0;
        return x < 1.0 ? x * x / 2.0 : x - 0.5;
    endfunction

    // Advance one side by h, exactly for the RC node with the moving cells' mean shares
    // C dv/dt = (v_supply - v) / R - sum(s * (I + g * (v - vref))), C = c_base + c_unit * sum(s * units)
    task advance(input int side, input real t, input real h, inout real area);
        real conductance, source, units, settled, tau, decay, rising, s;

        if (h <= 0.0)
            return;
        conductance = base_conductance[side];
        source = base_source[side];
        units = base_units[side];
        for (int i = 0; i < moving; i++) begin
            rising = (ramp_area((t + h - ramp_delay[side][i]) / ramp_width[side][i] + 0.5)
                      - ramp_area((t - ramp_delay[side][i]) / ramp_width[side][i] + 0.5))
                     * ramp_width[side][i] / h;
            s = arriving[side][i] ? rising : 1.0 - rising;
            conductance += s * moving_g[side][i];
            source -= s * moving_i[side][i];
            units += s * moving_units[i];
        end
        settled = source / conductance;
        tau = (c_base[side] + c_unit[side] * units) / conductance;
        decay = $exp(-h / tau);
        area += settled * h + (v[side] - settled) * tau * (1.0 - decay);
        v[side] = settled + (v[side] - settled) * decay;
    endtask

    // Sum the cells that hold still through the period, list those that move
    task hold_still;
        int side;
        logic on_side;

        moving = 0;
        for (side = 0; side < SIDES; side++) begin
            base_conductance[side] = 1.0 / r_load[side];
            base_source[side] = v_supply[side] / r_load[side];
            base_units[side] = 0.0;
        end
        if (!powered)
            return;
        for (int k = 0; k < CELLS; k++)
            for (side = 0; side < SIDES; side++) begin
                on_side = (side == N) == steer_n[k];
                if (changed[k]) begin
                    arriving[side][moving] = on_side;
                    ramp_delay[side][moving] = on_side ? on_delay[side][k] : off_delay[side][k];
                    ramp_width[side][moving] = on_side ? on_width[side][k] : off_width[side][k];
                    moving_g[side][moving] = g_cell[side][k];
                    moving_i[side][moving] = i_cell[side][k] - g_cell[side][k] * vref;
                    moving_units[moving] = units_of(k);
                    if (side == SIDES - 1)
                        moving++;
                end else if (on_side) begin
                    base_conductance[side] += g_cell[side][k];
                    base_source[side] -= i_cell[side][k] - g_cell[side][k] * vref;
                    base_units[side] += units_of(k);
                end
            end
    endtask

    // Close the period that ends at this update edge
    task close_period(input real period);
        real start, stop, area, t, h;
        int  steps;

        hold_still();

        // Find the switching window
        start = period;
        stop = 0.0;
        for (int side = 0; side < SIDES; side++)
            for (int i = 0; i < moving; i++) begin
                start = lesser(start, ramp_delay[side][i] - ramp_width[side][i] / 2.0);
                stop = greater(stop, ramp_delay[side][i] + ramp_width[side][i] / 2.0);
            end
        if (stop > period)
            $fatal(1, "dac_model: a transition ends %0g s after its update, beyond the %0g s period",
                   stop, period);
        if (start < 0.0)
            start = 0.0;
        if (stop < start)
            stop = start;
        steps = (stop > start) ? $rtoi((stop - start) / STEP) + 1 : 0;

        // Step exactly before and after the window, finely through it
        for (int side = 0; side < SIDES; side++) begin
            area = 0.0;
            advance(side, 0.0, start, area);
            t = start;
            for (int i = 0; i < steps; i++) begin
                h = (stop - start) / steps;
                advance(side, t, h, area);
                t += h;
            end
            advance(side, t, greater(period - t, 0.0), area);
            if (side == P)
                mean_p = area / period;
            else
                mean_n = area / period;
        end
        outp = v[P];
        outn = v[N];
    endtask

    // Update at the falling edge, where the latches open
    always @(negedge clk) begin : update
        real now;
        logic [CELLS-1:0] next;

        now = $realtime * 1e-9;
        if (last_edge >= 0.0)
            close_period(now - last_edge);
        last_edge = now;

        // Cell k of the array follows thermometer line k, then bin[2], bin[1], bin[0]
        next = {bin[0], bin[1], bin[2], therm};
        if ($isunknown(next) || $isunknown(pd))
            $fatal(1, "dac_model: unknown cell state at %0t", $realtime);
        changed = (next ^ steer_n) & {CELLS{powered && !pd}};
        steer_n = next;
        powered = !pd;
    end

endmodule
