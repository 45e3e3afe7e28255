// ricochet modulator, real-number model
`timescale 1ns/1ps

module ricochet_model (
    input  logic clk,
    input  logic pd_n,
    input  logic rst_n,
    input  logic ch,
    input  logic dac,
    input  logic dout,
    input  logic phi1,
    input  logic phi2,
    input  logic strobe,
    input  real  v_s,
    output logic cmp
);

    localparam real PI = 3.14159265358979;
    localparam real SLOT = 1.0 / 20.48e6;

    // reference nodes and cdac, one side
    real vbeh = 0.40, vbel = 0.30, vctp = 0.05, vctn = 0.02;
    real c_in = 2.0e-12, c_ptat = 4.0e-12, c_c = 0.4e-12, c_f = 0.05e-12;
    real share = 0.27;

    // first integrator: unity-gain frequency and time constant of Gm and C_INT
    real w_unity = 1.3e7, tau = 2.0e-4, ota_offset = 0.0;

    // second integrator and quantiser
    real k2 = 0.25, k_dac = 0.0268, cmp_offset = 0.0;

    // differential output ranges
    real x1_limit = 1.0, x2_limit = 1.0;

    // white noise densities, V/rtHz, one-sided: ota1's input and VBEH - VBEL
    real ota_density = 0.0, ref_density = 0.0;
    int seed = 1;

    real x1 = 0.0, x2 = 0.0, held = 0.0;
    logic reset, was_ch, was_dac, was_bit, was_phi1, was_phi2;
    longint unsigned state;

    // recorded decisions in place of the comparator, and the states per cycle
    string replay_file, states_file;
    int replay_in = 0, states_out = 0, decision;

    // xorshift64* draws, so that Icarus and Verilator give the same sequence
    function automatic real uniform();
        state ^= state >> 12;
        state ^= state << 25;
        state ^= state >> 27;
        return (real'((state * 64'h2545F4914F6CDD1D) >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real gauss();
        real u1, u2;
        u1 = uniform();
        u2 = uniform();
        return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
    endfunction

    function automatic real clip(input real value, input real limit);
        if (value > limit) return limit;
        if (value < -limit) return -limit;
        return value;
    endfunction

    // fitted parameters
    initial begin
        void'($value$plusargs("vbeh=%f", vbeh));
        void'($value$plusargs("vbel=%f", vbel));
        void'($value$plusargs("vctp=%f", vctp));
        void'($value$plusargs("vctn=%f", vctn));
        void'($value$plusargs("c_in=%f", c_in));
        void'($value$plusargs("c_ptat=%f", c_ptat));
        void'($value$plusargs("c_c=%f", c_c));
        void'($value$plusargs("c_f=%f", c_f));
        void'($value$plusargs("share=%f", share));
        void'($value$plusargs("w_unity=%f", w_unity));
        void'($value$plusargs("tau=%f", tau));
        void'($value$plusargs("ota_offset=%f", ota_offset));
        void'($value$plusargs("k2=%f", k2));
        void'($value$plusargs("k_dac=%f", k_dac));
        void'($value$plusargs("cmp_offset=%f", cmp_offset));
        void'($value$plusargs("x1_limit=%f", x1_limit));
        void'($value$plusargs("x2_limit=%f", x2_limit));
        void'($value$plusargs("ota_density=%f", ota_density));
        void'($value$plusargs("ref_density=%f", ref_density));
        void'($value$plusargs("seed=%d", seed));
        state = 64'h9E3779B97F4A7C15 ^ longint'(unsigned'(seed));
        if ($value$plusargs("replay=%s", replay_file)) begin
            replay_in = $fopen(replay_file, "r");
            if (replay_in == 0) $fatal(1, "ricochet_model: cannot read %s", replay_file);
        end
        if ($value$plusargs("states=%s", states_file)) begin
            states_out = $fopen(states_file, "w");
            if (states_out == 0) $fatal(1, "ricochet_model: cannot write %s", states_file);
        end
    end

    // hold the controls of the running slot
    // The sequencer's outputs change on the rising edge, so the model reads
    // them mid-slot and acts at the end of the slot.
    always @(negedge clk) begin
        reset <= !pd_n || !rst_n;
        was_ch <= ch;
        was_dac <= dac;
        was_bit <= dout;
        was_phi1 <= phi1;
        was_phi2 <= phi2;
    end

    // comparator decides in the middle of s3, where x2 is steady
    // A replay opens the loop: from the first strobe after release the
    // decisions come from the file, and 0 once it runs out.
    always @(negedge clk) begin
        if (strobe) begin
            if (replay_in != 0 && reset === 1'b0) begin
                if ($fscanf(replay_in, "%d", decision) != 1) decision = 0;
                cmp <= (decision != 0);
            end else begin
                cmp <= (x2 > cmp_offset);
            end

            // x1 as int2 sampled it at the end of phi1, and x2 at the strobe
            if (states_out != 0 && reset === 1'b0) begin
                $fwrite(states_out, "%.9e %.9e\n", held, x2);
                $fflush(states_out);
            end
        end
    end

    // integrate the slot that ends here
    always @(posedge clk) begin
        real chop, polarity, dv_be, v_ref_charge, v_sum, drive, decay;

        if (reset === 1'b1) begin
            x1 = 0.0;
            x2 = 0.0;
            held = 0.0;
        end else if (reset === 1'b0) begin
            chop = was_ch ? -1.0 : 1.0;
            polarity = was_dac ? -1.0 : 1.0;

            // summing node: chopped input and the cdac's reference charge
            dv_be = vbeh - vbel + ref_density / $sqrt(2.0 * SLOT) * gauss();
            v_ref_charge = c_ptat * dv_be - c_c * vctp - c_f * vctn;
            v_sum = share * (v_s * chop + v_ref_charge / c_in * polarity);

            // ota1 with its output chopper onto C_INT
            drive = chop * (v_sum + ota_offset + ota_density / $sqrt(2.0 * SLOT) * gauss());
            decay = $exp(-SLOT / tau);
            x1 = clip(x1 * decay + w_unity * tau * (1.0 - decay) * drive, x1_limit);

            // int2 samples x1 on phi1 and integrates it with the rail DAC on phi2
            if (was_phi1) held = x1;
            if (was_phi2) x2 = clip(x2 + k2 * held - k_dac * (was_bit ? 1.0 : -1.0), x2_limit);
        end
    end

endmodule
