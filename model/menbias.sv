`timescale 1ns/1ps

module menbias_model #(
    parameter real STEP_NS = 1.0,

    // reference and detector
    parameter real VREF_V = 1.0,
    parameter real REF_DELAY_NS = 40.0,
    parameter real REF_TAU_NS = 250.0,
    parameter real DETECT_DELAY_NS = 300.0,

    // VDDA monitor
    parameter real TRIP_V = 1.50,
    parameter real RELEASE_V = 1.53,
    parameter real MONITOR_DELAY_NS = 15.0,

    // supply terms over the supply range: the change in % from its middle to either end, and the
    // move in % per V/us of supply slope at the ends and the middle, with its time constant
    parameter real SUPPLY_V = 1.8,
    parameter real SUPPLY_LOW_V = 1.62,
    parameter real SUPPLY_MID_V = 1.8,
    parameter real SUPPLY_HIGH_V = 1.98,
    parameter real REF_LOW_PCT = -0.2,
    parameter real REF_HIGH_PCT = 0.1,
    parameter real BUFFER_LOW_PCT = 0.0,
    parameter real BUFFER_HIGH_PCT = 0.0,
    parameter real IOUT_LOW_PCT = -0.05,
    parameter real IOUT_HIGH_PCT = 0.05,
    parameter real REF_SLOPE_LOW_PCT_PER_V_US = 2.0,
    parameter real REF_SLOPE_MID_PCT_PER_V_US = 1.5,
    parameter real REF_SLOPE_HIGH_PCT_PER_V_US = 1.4,
    parameter real REF_SLOPE_TAU_NS = 170.0,
    parameter real IOUT_SLOPE_LOW_PCT_PER_V_US = 1.2,
    parameter real IOUT_SLOPE_MID_PCT_PER_V_US = 1.0,
    parameter real IOUT_SLOPE_HIGH_PCT_PER_V_US = 0.9,
    parameter real IOUT_SLOPE_TAU_NS = 85.0,

    // column outputs
    parameter real IOUT_UA = 10.0,
    parameter real BANK_DELAY_NS = 60.0,
    parameter real BANK_TAU_NS = 180.0,

    // line buffer
    parameter real SLEW_UP_V_US = 3.4,
    parameter real SLEW_DOWN_V_US = 3.0,
    parameter real CROSSOVER_MHZ = 2.0,
    parameter real PHASE_MARGIN_DEG = 70.0,
    parameter real LINE_PF = 20.0,

    // supply currents
    parameter real IQ_UA = 155.0,
    parameter real BANK_SUPPLY_UA = 40.0,
    parameter real IPD_UA = 0.06
) (
    input  logic       clk,
    input  logic       en,
    input  logic       pd,
    input  logic [5:0] count,
    input  real        vdda,
    output logic       ready,
    output logic       ref_ok,
    output logic       stup_rel,
    output logic       buf_en,
    output real        vref,
    output real        vline,
    output real        iout,
    output real        isupply
);

    localparam real PI = 3.14159265358979;

    // closed loop of a two-pole loop gain with this crossover and margin
    function automatic real margin_of(input real zeta);
        real root;
        root = $sqrt($sqrt(1.0 + 4.0 * zeta ** 4) - 2.0 * zeta ** 2);
        return $atan(2.0 * zeta / root) * 180.0 / PI;
    endfunction

    function automatic real damping_for(input real margin_deg);
        real low, high, middle;
        low = 0.01;
        high = 5.0;
        repeat (60) begin
            middle = 0.5 * (low + high);
            if (margin_of(middle) < margin_deg) low = middle;
            else high = middle;
        end
        return middle;
    endfunction

    localparam real ZETA = damping_for(PHASE_MARGIN_DEG);
    localparam real OMEGA = 2.0 * PI * CROSSOVER_MHZ * 1.0e-3
                            / $sqrt($sqrt(1.0 + 4.0 * ZETA ** 4) - 2.0 * ZETA ** 2);
    localparam real SLEW_UP = SLEW_UP_V_US * 1.0e-3;
    localparam real SLEW_DOWN = SLEW_DOWN_V_US * 1.0e-3;

    // piecewise linear over the supply range, held beyond its ends
    function automatic real over_supply(input real supply, input real low, input real middle, input real high);
        if (supply <= SUPPLY_LOW_V) return low;
        if (supply >= SUPPLY_HIGH_V) return high;
        if (supply < SUPPLY_MID_V)
            return low + (middle - low) * (supply - SUPPLY_LOW_V) / (SUPPLY_MID_V - SUPPLY_LOW_V);
        return middle + (high - middle) * (supply - SUPPLY_MID_V) / (SUPPLY_HIGH_V - SUPPLY_MID_V);
    endfunction

    // dc change in % from the supply at which VREF_V and IOUT_UA were taken
    function automatic real dc_change(input real supply, input real low, input real high);
        return over_supply(supply, low, 0.0, high) - over_supply(SUPPLY_V, low, 0.0, high);
    endfunction

    // monitor with hysteresis
    // A dip that is back above the trip before the comparator's delay has run out is not seen.
    logic supply_good, below_trip;
    initial begin
        supply_good = 1'b0;
        below_trip = 1'b0;
        #0 if (vdda >= RELEASE_V) supply_good = 1'b1;
    end

    always @(vdda) begin
        below_trip = vdda < TRIP_V;
        if (vdda >= RELEASE_V) supply_good = 1'b1;
    end

    always @(posedge below_trip) begin
        #(MONITOR_DELAY_NS);
        if (below_trip) supply_good = 1'b0;
    end

    // the switches turn the reference and the bank on with en, ahead of the clock
    logic powered;
    assign powered = en && !pd && supply_good;

    realtime powered_since, detect_at;
    real ref_level, bank_level, speed;
    real last_vdda, ref_slope_pct, iout_slope_pct;
    logic held, buffer_on;

    initial begin
        ref_level = 0.0;
        bank_level = 0.0;
        speed = 0.0;
        vline = 0.0;
        ref_slope_pct = 0.0;
        iout_slope_pct = 0.0;
        held = 1'b0;
        buffer_on = 1'b0;
    end

    always @(posedge powered) begin
        powered_since = $realtime;
        detect_at = $realtime + DETECT_DELAY_NS;
        last_vdda = vdda;
    end

    always @(negedge powered) begin
        ref_level = 0.0;
        bank_level = 0.0;
        ref_slope_pct = 0.0;
        iout_slope_pct = 0.0;
        held = 1'b0;
    end

    // The detector is timed exactly, off the step grid: a ref_ok rounded to the next step can
    // cross a clock edge that the transistors' ref_ok misses. The #0 lets detect_at be set first.
    // A held that stays low (forced by a testbench) waits for a change, so that the loop cannot
    // spin within one time step.
    always begin
        wait (powered && !held);
        #0;
        if ($realtime < detect_at - 1.0e-3) #(detect_at - $realtime);
        if (powered && $realtime >= detect_at - 1.0e-3) begin
            held = 1'b1;
            if (!held) @(powered or held);
        end
    end

    assign ref_ok = powered && held;

    menbias_seq sequencer (
        .clk(clk), .en(en), .pd(pd), .ref_ok(ref_ok), .count(count),
        .stup_rel(stup_rel), .buf_en(buf_en), .ready(ready)
    );

    // the line is clamped to VSS until the buffer is enabled
    always @(negedge buf_en) begin
        buffer_on = 1'b0;
        speed = 0.0;
        vline = 0.0;
    end

    // time steps while anything moves
    real elapsed, accel, slope;
    always begin
        wait (powered || buf_en);
        #(STEP_NS);

        if (powered) begin
            elapsed = $realtime - powered_since;
            if (elapsed >= REF_DELAY_NS)
                ref_level = ref_level + (1.0 - ref_level) * (1.0 - $exp(-STEP_NS / REF_TAU_NS));
            if (elapsed >= BANK_DELAY_NS)
                bank_level = bank_level + (1.0 - bank_level) * (1.0 - $exp(-STEP_NS / BANK_TAU_NS));

            // On a supply ramp pbias must follow VDDA, and its capacitance to VSS draws C dV/dt
            // from M3 alone, so vref (through the line branch) and every output move with the slope
            // until the core's loop has recharged pbias: a first-order high-pass of VDDA.
            slope = (vdda - last_vdda) / STEP_NS * 1.0e3;
            last_vdda = vdda;
            ref_slope_pct = ref_slope_pct
                + (over_supply(vdda, REF_SLOPE_LOW_PCT_PER_V_US, REF_SLOPE_MID_PCT_PER_V_US,
                               REF_SLOPE_HIGH_PCT_PER_V_US) * slope - ref_slope_pct)
                * (1.0 - $exp(-STEP_NS / REF_SLOPE_TAU_NS));
            iout_slope_pct = iout_slope_pct
                + (over_supply(vdda, IOUT_SLOPE_LOW_PCT_PER_V_US, IOUT_SLOPE_MID_PCT_PER_V_US,
                               IOUT_SLOPE_HIGH_PCT_PER_V_US) * slope - iout_slope_pct)
                * (1.0 - $exp(-STEP_NS / IOUT_SLOPE_TAU_NS));
        end

        // the buffer follows vref, and adds its own supply rejection
        if (buf_en) buffer_on = 1'b1;
        if (buffer_on) begin
            accel = OMEGA * OMEGA * (vref + 0.01 * VREF_V * dc_change(vdda, BUFFER_LOW_PCT, BUFFER_HIGH_PCT) - vline)
                    - 2.0 * ZETA * OMEGA * speed;
            speed = speed + accel * STEP_NS;
            if (speed > SLEW_UP) speed = SLEW_UP;
            if (speed < -SLEW_DOWN) speed = -SLEW_DOWN;
            vline = vline + speed * STEP_NS;
        end
    end

    // outputs and supply current
    always @* begin
        vref = VREF_V * ref_level * (1.0 + 0.01 * (dc_change(vdda, REF_LOW_PCT, REF_HIGH_PCT) + ref_slope_pct));
        iout = IOUT_UA * 1.0e-6 * bank_level * (1.0 + 0.01 * (dc_change(vdda, IOUT_LOW_PCT, IOUT_HIGH_PCT) + iout_slope_pct));
        if (!powered)
            isupply = IPD_UA * 1.0e-6;
        else
            isupply = 1.0e-6 * (IPD_UA + BANK_SUPPLY_UA * bank_level
                      + (buffer_on ? IQ_UA - BANK_SUPPLY_UA - IPD_UA : 0.0)
                      + LINE_PF * 1.0e3 * (speed > 0.0 ? speed : 0.0));
    end

endmodule
