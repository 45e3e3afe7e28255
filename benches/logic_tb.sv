// ricochet sequencer around the modulator model
`timescale 1ns/1ps

module logic_tb;

    localparam int SLOTS = 4;
    localparam int PD_CLOCKS = 2;
    localparam int WAKE_CLOCKS = 56 * SLOTS;
    localparam int CHOP_CLOCKS = 128 * SLOTS;
    localparam real READY_MIN_US = 11.23;
    localparam real READY_MAX_US = 11.29;
    localparam int SHOWN = 10;
    localparam int BURSTS = 3;

    logic clk;
    logic en;
    logic clkg, arst_n, pd_n, rst_n, ready;
    logic cmp, lpd_n, lrst_n, ch, dac, dout, phi1, phi2, strobe, dstb, lready;
    real v_s = 0.02;

    ricochet_macro macro (.*);

    host_clock host (.clk(clk));

    // count and show failures
    int failures = 0;

    task automatic fail(input string what);
        failures++;
        if (failures <= SHOWN) $display("logic_tb: FAIL at %0.1f ns, %s", $realtime, what);
    endtask

    task automatic expect_level(input string name, input logic seen, input logic wanted);
        if (seen !== wanted) fail($sformatf("%s is %b, expected %b", name, seen, wanted));
    endtask

    // count rising CLKG edges since ARSTN rose
    int edges = 0;
    logic shown = 1'b0;
    logic shown_valid = 1'b0;

    function automatic int slot_of(input int count);
        return (count - PD_CLOCKS) % SLOTS;
    endfunction

    // capture the comparator's bit as each s3 ends
    // The bit is valid only if pd and rst were both released when it was
    // decided, and a bit decided in reset is replaced by 0.
    always @(posedge clkg) begin
        if (arst_n === 1'b1) begin
            if (edges >= PD_CLOCKS && slot_of(edges) == 3) begin
                shown_valid = (pd_n === 1'b1) && (rst_n === 1'b1);
                shown = shown_valid ? cmp : 1'b0;
            end
            edges++;
        end
    end

    always @(arst_n) begin
        if (arst_n !== 1'b1) begin
            edges = 0;
            shown = 1'b0;
            shown_valid = 1'b0;
        end
    end

    // check the reset state
    task automatic check_reset(input string when);
        logic [12:0] outputs;
        outputs = {lpd_n, lrst_n, ch, dac, dout, phi1, phi2, strobe, dstb, lready, pd_n, rst_n, ready};
        if (outputs !== '0)
            fail($sformatf("outputs not in reset %s: pd_n rst_n ch dac dout phi1 phi2 strobe dstb ready %b, clamped pd_n rst_n ready %b",
                           when, outputs[12:3], outputs[2:0]));
    endtask

    // check every output mid-slot against the edge count
    int cycle_dstb = 0;
    bit cycle_ready = 1'b1;
    int valid_ones = 0;
    int valid_zeros = 0;

    task automatic check_running();
        int wake_clock;
        int slot;
        logic wanted_ch;

        expect_level("pd_n", pd_n, edges >= PD_CLOCKS);
        if (edges < PD_CLOCKS) begin
            expect_level("phi1", phi1, 1'b0);
            expect_level("phi2", phi2, 1'b0);
            expect_level("strobe", strobe, 1'b0);
            expect_level("dstb", dstb, 1'b0);
            expect_level("ch", ch, 1'b0);
            expect_level("dac", dac, 1'b0);
            expect_level("dout", dout, 1'b0);
            expect_level("rst_n", rst_n, 1'b0);
            expect_level("ready", ready, 1'b0);
            return;
        end

        // check one phase per slot
        wake_clock = edges - PD_CLOCKS;
        slot = slot_of(edges);
        expect_level("phi1", phi1, slot == 1);
        expect_level("phi2", phi2, slot == 2);
        expect_level("strobe", strobe, slot == 3);
        if (phi1 + phi2 + strobe > 1) fail($sformatf("phases overlap, phi1 phi2 strobe %b%b%b", phi1, phi2, strobe));

        // check the wake count, then ch every 128 cycles from the fall of rst
        expect_level("rst_n", rst_n, wake_clock >= WAKE_CLOCKS);
        wanted_ch = (wake_clock >= WAKE_CLOCKS) ? ((wake_clock - WAKE_CLOCKS) / CHOP_CLOCKS) % 2 : 1'b0;
        expect_level("ch", ch, wanted_ch);

        // check the bits after rst falls and READY with the first valid one
        if (wake_clock >= WAKE_CLOCKS) expect_level("dout", dout, shown);
        expect_level("ready", ready, shown_valid);
        if (dac !== (dout ^ ch)) fail($sformatf("dac %b is not dout %b xor ch %b", dac, dout, ch));
        if (slot == 0 && ready === 1'b1) begin
            if (dout === 1'b1) valid_ones++;
            if (dout === 1'b0) valid_zeros++;
        end

        // check one DSTB slot a cycle once DOUT is registered
        if (slot == 0) begin
            cycle_dstb = 0;
            cycle_ready = 1'b1;
        end
        if (dstb === 1'b1) cycle_dstb++;
        if (ready !== 1'b1) cycle_ready = 1'b0;
        if (slot == 3) begin
            if (cycle_dstb > 1) fail($sformatf("dstb high in %0d slots of one cycle", cycle_dstb));
            if (wake_clock < WAKE_CLOCKS && cycle_dstb != 0) fail("dstb before the first bit is registered");
            if (cycle_ready && cycle_dstb != 1) fail($sformatf("dstb high in %0d slots of a cycle with READY", cycle_dstb));
        end
    endtask

    always @(negedge clk) begin
        if (arst_n === 1'b0) check_reset("while ARSTN is low");
        else if (arst_n === 1'b1) check_running();
        else fail("ARSTN is unknown");
    end

    // check that EN low resets everything at once
    always @(negedge en) begin
        #0.5;
        if (arst_n !== 1'b0) fail("ARSTN still high 0.5 ns after EN fell");
        check_reset("0.5 ns after EN fell");
    end

    // record the counts of each burst
    int burst = 0;
    real en_rise = 0.0;
    int pd_clock[BURSTS];
    int rst_clock[BURSTS];
    int ready_clock[BURSTS];
    int chop_clock[BURSTS];
    int chops[BURSTS];
    real ready_us[BURSTS];

    initial begin
        for (int index = 0; index < BURSTS; index++) begin
            pd_clock[index] = -1;
            rst_clock[index] = -1;
            ready_clock[index] = -1;
            chop_clock[index] = -1;
            chops[index] = 0;
            ready_us[index] = -1.0;
        end
    end

    always @(posedge pd_n) pd_clock[burst] = edges;
    always @(posedge rst_n) rst_clock[burst] = edges;
    always @(posedge ch) if (chop_clock[burst] < 0) chop_clock[burst] = edges;
    always @(ch) if (arst_n === 1'b1) chops[burst]++;
    always @(posedge ready) begin
        ready_clock[burst] = edges;
        ready_us[burst] = ($realtime - en_rise) * 1.0e-3;
    end

    // run one burst, EN rising 10 ns after the CLK edge of the given level
    task automatic run_burst(input real low_ns, input real high_ns, input logic clk_level);
        #(low_ns);
        if (clk_level) @(posedge clk);
        else @(negedge clk);
        #10;
        en = 1'b1;
        en_rise = $realtime;
        #(high_ns);
        en = 1'b0;
        #1;
        if (ready_clock[burst] < 0)
            $display("logic_tb: burst %0d, EN high for %0.3f us: pd at clock %0d, rst still held when EN fell",
                     burst + 1, high_ns * 1.0e-3, pd_clock[burst]);
        else
            $display("logic_tb: burst %0d, EN high for %0.3f us: pd at clock %0d, rst at clock %0d, READY at clock %0d, %0.3f us after EN, first chop at clock %0d, %0d chop edges",
                     burst + 1, high_ns * 1.0e-3, pd_clock[burst], rst_clock[burst], ready_clock[burst], ready_us[burst],
                     chop_clock[burst], chops[burst]);
        burst++;
    endtask

    // check READY's time and compare a later wake with the first
    task automatic check_wake(input int index);
        if (ready_us[index] < READY_MIN_US || ready_us[index] > READY_MAX_US)
            fail($sformatf("READY %0.3f us after EN in burst %0d", ready_us[index], index + 1));
        if (pd_clock[index] != PD_CLOCKS) fail($sformatf("pd released at clock %0d in burst %0d", pd_clock[index], index + 1));
        if (rst_clock[index] != pd_clock[index] + WAKE_CLOCKS) fail($sformatf("rst released at clock %0d in burst %0d", rst_clock[index], index + 1));
        if (ready_clock[index] != rst_clock[index] + SLOTS) fail($sformatf("READY at clock %0d in burst %0d", ready_clock[index], index + 1));
        if (chop_clock[index] != rst_clock[index] + CHOP_CLOCKS) fail($sformatf("first chop at clock %0d in burst %0d", chop_clock[index], index + 1));
        if (pd_clock[index] != pd_clock[0] || rst_clock[index] != rst_clock[0] || ready_clock[index] != ready_clock[0] ||
            chop_clock[index] != chop_clock[0] || chops[index] != chops[0])
            fail($sformatf("burst %0d counts differ from burst 1", index + 1));
    endtask

    initial begin
        void'($value$plusargs("v_s=%f", v_s));
        $display("logic_tb: V_S %0.1f mV", v_s * 1.0e3);

        // hold EN low from power-on, set after time 0 so that the synchroniser sees its fall
        #1 en = 1'b0;

        // run a full burst with three chop edges, EN rising while CLK is low
        run_burst(500.0, 90000.0, 1'b0);
        check_wake(0);
        if (chops[0] != 3) fail($sformatf("%0d chop edges in burst 1, expected 3", chops[0]));

        // cut a burst during the wake count
        run_burst(3000.0, 6000.0, 1'b1);
        if (rst_clock[1] >= 0 || ready_clock[1] >= 0) fail("rst or READY released in the cut burst");

        // repeat the full burst with EN rising while CLK is high
        run_burst(2000.0, 90000.0, 1'b1);
        check_wake(2);

        #1000;
        if (valid_ones == 0 || valid_zeros == 0)
            fail($sformatf("the bitstream never toggles: %0d ones and %0d zeros", valid_ones, valid_zeros));
        $display("logic_tb: %0d valid bits, %0d ones", valid_ones + valid_zeros, valid_ones);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
