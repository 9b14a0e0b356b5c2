`timescale 1ns/1ps

module sar_ctrl_tb;

    localparam real HALF_PERIOD = 38.4615;
    localparam real PERIOD = 2.0 * HALF_PERIOD;
    localparam real VREF = 1.2;
    localparam real LSB = VREF / 960.0;
    localparam int CODES = 1024;
    localparam int STIMULI = 2 * CODES + 16;
    localparam int MAX_CYCLES = 13 * (STIMULI + 40);
    localparam int MAX_MESSAGES = 20;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       comp = 1'b0;
    logic       ts;
    logic       sb;
    logic       cen;
    logic [9:0] up_n;
    logic [9:0] dn;
    logic [9:0] dout;
    logic       eoc;

    sar_ctrl dut (.*);

    always #(HALF_PERIOD) clk = ~clk;

    int  failures = 0;
    int  conversions = 0;
    int  cycles = 0;
    int  seed = 1234;
    int  stimulus_code [STIMULI];
    real stimulus_phase [STIMULI];
    int  next_input = 0;
    int  pending [$];
    real vin = 0.0;
    real sampled [10];
    int  decisions = 0;
    bit  sampled_valid = 1'b0;
    bit  eoc_seen = 1'b0;
    real last_eoc_time = 0.0;
    real sb_rise_time = 0.0;
    bit  tracking_from_reset = 1'b0;
    logic [9:0] dout_before;

    task automatic fail(input string message);
        failures++;
        if (failures <= MAX_MESSAGES)
            $display("FAIL at %0t: %s", $realtime, message);
    endtask

    function automatic real input_volts(input int index);
        return (stimulus_code[index] - 32 + stimulus_phase[index]) * LSB;
    endfunction

    // reset holds the tracking state: MSB plates on the sampling gates, plate 5 at VREF, the rest at VSS
    function automatic bit at_reset_values();
        return ts === 1'b1 && sb === 1'b1 && cen === 1'b0 && up_n === 10'b1111011111 && dn === 10'b0000011111 &&
               dout === '0 && eoc === 1'b0;
    endfunction

    // plate states from the driver controls
    function automatic bit plate_at_vref(input int i);
        return up_n[i] == 1'b0 && dn[i] == 1'b0;
    endfunction

    function automatic bit plate_at_vss(input int i);
        return up_n[i] == 1'b1 && dn[i] == 1'b1;
    endfunction

    function automatic bit plate_open(input int i);
        return up_n[i] == 1'b1 && dn[i] == 1'b0;
    endfunction

    function automatic bit all_plates_driven();
        for (int i = 0; i < 10; i++)
            if (!plate_at_vref(i) && !plate_at_vss(i))
                return 1'b0;
        return 1'b1;
    endfunction

    // stimulus, every code mid-step in shuffled order and then near both edges
    initial begin
        int swap_index;
        int held;
        for (int c = 0; c < CODES; c++) begin
            stimulus_code[c] = c;
            stimulus_phase[c] = 0.5;
        end
        for (int c = CODES - 1; c > 0; c--) begin
            swap_index = $unsigned($random(seed)) % (c + 1);
            held = stimulus_code[c];
            stimulus_code[c] = stimulus_code[swap_index];
            stimulus_code[swap_index] = held;
        end
        for (int c = 0; c < CODES; c++) begin
            stimulus_code[CODES + c] = c;
            stimulus_phase[CODES + c] = (c % 2 == 0) ? 0.02 : 0.98;
        end
        for (int k = 0; k < 16; k++) begin
            stimulus_code[2 * CODES + k] = (k < 8) ? 511 : 512;
            stimulus_phase[2 * CODES + k] = 0.5;
        end
        vin = input_volts(0);
    end

    // behavioural comparator on an ideal charge-redistribution DAC, strobed while cen is high
    // between strobes the comparator's output latch holds the last decision
    always @(posedge clk) begin
        real top;
        if (cen === 1'b1) begin
            if (!sampled_valid || !all_plates_driven())
                fail("comparator strobed while the array is not driven");
            top = 0.0;
            for (int i = 0; i < 10; i++)
                top += (1 << i) * ((plate_at_vref(i) ? VREF : 0.0) - sampled[i]);
            comp <= (top > 0.0);
            decisions++;
        end else if (cen !== 1'b0) begin
            fail("cen unknown at a rising edge");
        end
    end

    // sampling instant
    always @(negedge ts) begin
        if (rst_n) begin
            if (sb !== 1'b1)
                fail("ts fell while sb was low");
            // the first frame after reset tracks from reset, which holds the tracking state
            if ($realtime - sb_rise_time < 1.5 * PERIOD - 0.1 ||
                    (!tracking_from_reset && $realtime - sb_rise_time > 1.5 * PERIOD + 0.1))
                fail($sformatf("tracking lasted %0.3f ns", $realtime - sb_rise_time));
            tracking_from_reset = 1'b0;
            for (int i = 6; i < 10; i++)
                if (!plate_open(i))
                    fail($sformatf("MSB plate %0d driven at the sampling instant", i));
            if (!plate_at_vref(5))
                fail("plate 5 not at VREF at the sampling instant");
            for (int i = 0; i < 5; i++)
                if (!plate_at_vss(i))
                    fail($sformatf("plate %0d not at VSS at the sampling instant", i));
            for (int i = 0; i < 10; i++)
                sampled[i] = (i >= 6) ? vin : (plate_at_vref(i) ? VREF : 0.0);
            sampled_valid = 1'b1;
            decisions = 0;
            pending.push_back(next_input);
            if (next_input < STIMULI - 1)
                next_input++;
            vin = input_volts(next_input);
        end
    end

    always @(posedge sb) begin
        sb_rise_time = $realtime;
        if (rst_n && ts !== 1'b1)
            fail("sb rose while ts was low");
        if (rst_n && clk !== 1'b1)
            fail("sb rose away from a rising edge");
    end

    always @(negedge rst_n) begin
        sb_rise_time = $realtime;
        tracking_from_reset = 1'b1;
    end

    always @(negedge sb) begin
        if (rst_n && ts !== 1'b0)
            fail("sb fell while ts was high");
    end

    // edge checks on the values held during the half period just ended
    always @(posedge clk or negedge clk) begin
        for (int i = 0; i < 10; i++)
            if (up_n[i] === 1'b0 && dn[i] === 1'b1)
                fail($sformatf("plate %0d driven to VREF and VSS at once", i));
        if (sb === 1'b1)
            for (int i = 6; i < 10; i++)
                if (!plate_open(i))
                    fail($sformatf("MSB plate %0d driven while sb is high", i));
        if (!rst_n && !at_reset_values())
            fail("outputs not at their reset values during reset");
    end

    // results, checked on the rising edge inside the eoc pulse
    always @(posedge clk) begin
        cycles++;
        if (rst_n && eoc === 1'b1) begin
            if (eoc_seen)
                fail("eoc high for more than one period");
            if (last_eoc_time > 0.0 && ($realtime - last_eoc_time < 13.0 * PERIOD - 0.1 || $realtime - last_eoc_time > 13.0 * PERIOD + 0.1))
                fail($sformatf("eoc interval %0.3f ns", $realtime - last_eoc_time));
            last_eoc_time = $realtime;
            if (decisions != 10)
                fail($sformatf("%0d decisions in the frame", decisions));
            if (pending.size() == 0) begin
                fail("eoc without a sampled frame");
            end else begin
                int index;
                index = pending.pop_front();
                if (dout !== stimulus_code[index])
                    fail($sformatf("input %0d: dout %0d, expected %0d", index, dout, stimulus_code[index]));
            end
            conversions++;
        end else if (rst_n && dout !== dout_before) begin
            fail("dout changed without eoc");
        end
        eoc_seen = (eoc === 1'b1);
        dout_before = dout;
    end

    // reset mid-frame, once with clk low and once with clk high
    task automatic reset_pulse(input real delay);
        @(negedge clk);
        #(delay);
        rst_n = 1'b0;
        #1;
        if (!at_reset_values())
            fail("reset did not act at once");
        if (pending.size() > 0) begin
            next_input = pending[0];
            vin = input_volts(next_input);
        end
        pending.delete();
        sampled_valid = 1'b0;
        last_eoc_time = 0.0;
        repeat (3) @(negedge clk);
        #(7.0);
        rst_n = 1'b1;
    endtask

    initial begin
        $timeformat(-9, 3, " ns", 0);
        #(1.0);
        rst_n = 1'b0;
        repeat (3) @(negedge clk);
        #(10.0);
        rst_n = 1'b1;

        wait (conversions == 300);
        repeat (7) @(negedge clk);
        reset_pulse(20.0);

        wait (conversions == 700);
        repeat (2) @(negedge clk);
        reset_pulse(HALF_PERIOD + 5.0);
    end

    initial begin
        wait (conversions == STIMULI || cycles >= MAX_CYCLES);
        if (conversions < STIMULI)
            fail($sformatf("only %0d of %0d inputs converted", conversions, STIMULI));
        $display("failures = %0d", failures);
        $display("conversions = %0d", conversions);
        $finish;
    end

endmodule
