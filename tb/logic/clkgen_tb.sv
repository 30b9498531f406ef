// Self-checking bench of clkgen, from the kit's cells with SDF delays, driving the biquad model.
`timescale 1ns/1ps

module clkgen_tb;

    parameter real CLOCK_NS = 31.25;
    parameter real RELEASE_NS = 10.25 * 31.25;
    parameter integer RUN_CYCLES = 120;
    parameter real STEP_V = 0.1;
    parameter real STEP_NS = 14.25 * 31.25;
    parameter integer RING_CYCLES = 32;
    parameter integer SETTLED_CYCLES = 16;

    // limits
    parameter real GAP_MIN_NS = 0.3;
    parameter real MATCH_NS = 0.05;
    parameter integer RELEASE_EDGES = 2;
    // The ring only has to be near f0 here. The model bench judges f0 itself.
    parameter real RING_MIN_MHZ = 3.8;
    parameter real RING_MAX_MHZ = 4.2;

    reg clk = 1'b0;
    reg rstn = 1'b0;
    wire phi1, phi1d, phi2, phi2d, phi1b, phi1db, phi2b, phi2db, rst, rstb;

    clkgen dut (
        .CLK(clk), .RSTN(rstn),
        .PHI1(phi1), .PHI1D(phi1d), .PHI2(phi2), .PHI2D(phi2d),
        .PHI1B(phi1b), .PHI1DB(phi1db), .PHI2B(phi2b), .PHI2DB(phi2db),
        .RST(rst), .RSTB(rstb)
    );

    real vin = 0.0;
    real vout;

    biquad_model filter (
        .phi1(phi1), .phi2(phi2), .phi1db(phi1db), .phi2db(phi2db), .rst(rst),
        .vin(vin), .v1(), .vout(vout), .v1_cm(), .vout_cm()
    );

    integer failures = 0;
    integer reported = 0;

    task automatic fail(input string check, input string detail);
        failures = failures + 1;
        if (reported < 20) begin
            $display("FAIL %s at %0.3f ns: %s", check, $realtime, detail);
            reported = reported + 1;
        end
    endtask

    // SDF and stimulus
    initial begin
        string sdf;
        if (!$value$plusargs("sdf=%s", sdf)) begin
            $display("ERROR no +sdf= file given");
            $finish;
        end
        $sdf_annotate(sdf, dut);
    end

    always #(CLOCK_NS / 2) clk = ~clk;

    initial begin
        #(RELEASE_NS) rstn = 1'b1;
    end

    initial begin
        #(STEP_NS) vin = STEP_V;
    end

    // reset hold
    integer clock_edges = 0;
    always @(clk) clock_edges = clock_edges + 1;

    always @(clk or phi1 or phi1d or phi2 or phi2d or phi1b or phi1db or phi2b or phi2db or rst or rstb) begin
        if (!rstn && clock_edges >= 2) begin
            #0;
            if ({phi1, phi1d, phi1b, phi1db, phi2, phi2d, phi2b, phi2db, rst, rstb} !== 10'b1100_0011_10)
                fail("reset_hold", $sformatf("phases %b%b%b%b %b%b%b%b rst %b%b", phi1, phi1d, phi1b, phi1db,
                     phi2, phi2d, phi2b, phi2db, rst, rstb));
        end
    end

    // release after two clock edges
    integer edges_since_release = 0;
    integer release_edges = -1;
    reg running = 1'b0;
    always @(posedge clk) if (rstn) edges_since_release = edges_since_release + 1;

    always @(negedge rst) begin
        if (!rstn)
            fail("release", "RST fell with RSTN low");
        else begin
            release_edges = edges_since_release;
            running = 1'b1;
            if (release_edges != RELEASE_EDGES)
                fail("release", $sformatf("RST fell %0d clock edges after RSTN rose", release_edges));
            if (rstb !== 1'b1)
                #1 if (rstb !== 1'b1) fail("release", "RSTB did not rise with RST falling");
        end
    end

    initial begin
        #(RELEASE_NS + (RELEASE_EDGES + 2) * CLOCK_NS);
        if (!running) fail("release", "RST still high");
    end

    // phase order
    localparam integer PHI1_FALL = 0, PHI2_RISE = 1, PHI2_FALL = 2, PHI1_RISE = 3;
    integer expected = PHI1_FALL;

    task automatic phase_event(input integer seen, input string name);
        if (running) begin
            if (seen != expected)
                fail("phase_order", $sformatf("%s out of turn", name));
            expected = (seen + 1) % 4;
        end
    endtask

    always @(negedge phi1) phase_event(PHI1_FALL, "PHI1 fall");
    always @(posedge phi2) phase_event(PHI2_RISE, "PHI2 rise");
    always @(negedge phi2) phase_event(PHI2_FALL, "PHI2 fall");
    always @(posedge phi1) phase_event(PHI1_RISE, "PHI1 rise");

    // levels a quarter period after each clock edge
    always @(clk) begin
        if (running) begin
            #(CLOCK_NS / 4);
            if (clk && {phi1, phi1d, phi1b, phi1db, phi2, phi2d, phi2b, phi2db} !== 8'b1100_0011)
                fail("phase_level", $sformatf("phase 1 reads %b", {phi1, phi1d, phi1b, phi1db, phi2, phi2d, phi2b, phi2db}));
            if (!clk && {phi1, phi1d, phi1b, phi1db, phi2, phi2d, phi2b, phi2db} !== 8'b0011_1100)
                fail("phase_level", $sformatf("phase 2 reads %b", {phi1, phi1d, phi1b, phi1db, phi2, phi2d, phi2b, phi2db}));
        end
    end

    // non-overlap, including the delayed phases
    always @(phi1 or phi2 or phi1d or phi2d or phi1db or phi2db) begin
        if (phi1 === 1'b1 && phi2 === 1'b1) fail("overlap", "PHI1 and PHI2 both high");
        if (phi1d === 1'b1 && phi2d === 1'b1) fail("overlap", "PHI1D and PHI2D both high");
        if (phi1d === 1'b1 && phi2 === 1'b1) fail("overlap", "PHI1D and PHI2 both high");
        if (phi2d === 1'b1 && phi1 === 1'b1) fail("overlap", "PHI2D and PHI1 both high");
        if (phi1db === 1'b0 && phi2 === 1'b1) fail("overlap", "PHI1DB low with PHI2 high");
        if (phi2db === 1'b0 && phi1 === 1'b1) fail("overlap", "PHI2DB low with PHI1 high");
    end

    // gaps and delayed edges
    // The two halves of clkgen are drawn alike, so their gaps and lags must
    // match as well as meet their minimum. A bypassed delay stage shortens one
    // side only and is seen here first.
    real phi1_fall = -1.0, phi2_fall = -1.0;
    real gap12 = -1.0, gap21 = -1.0, lag1 = -1.0, lag2 = -1.0;
    real gap12_sum = 0.0, gap21_sum = 0.0, lag1_sum = 0.0, lag2_sum = 0.0;
    integer gap12_count = 0, gap21_count = 0, lag1_count = 0, lag2_count = 0;

    always @(negedge phi1) if (running) phi1_fall = $realtime;
    always @(negedge phi2) if (running) phi2_fall = $realtime;

    always @(posedge phi1db) begin
        if (running && phi1_fall >= 0.0) begin
            lag1 = $realtime - phi1_fall;
            if (lag1 <= 0.0) fail("delayed_edge", $sformatf("PHI1DB rose %0.3f ns after PHI1 fell", lag1));
            lag1_sum = lag1_sum + lag1;
            lag1_count = lag1_count + 1;
        end
    end

    always @(posedge phi2db) begin
        if (running && phi2_fall >= 0.0) begin
            lag2 = $realtime - phi2_fall;
            if (lag2 <= 0.0) fail("delayed_edge", $sformatf("PHI2DB rose %0.3f ns after PHI2 fell", lag2));
            lag2_sum = lag2_sum + lag2;
            lag2_count = lag2_count + 1;
            if (lag1 >= 0.0 && (lag2 - lag1 > MATCH_NS || lag1 - lag2 > MATCH_NS))
                fail("delayed_edge", $sformatf("lags differ: %0.3f and %0.3f ns", lag1, lag2));
        end
    end

    always @(posedge phi2) begin
        if (running && phi1_fall >= 0.0) begin
            gap12 = $realtime - phi1_fall;
            if (gap12 < GAP_MIN_NS) fail("gap", $sformatf("PHI1 to PHI2 gap %0.3f ns", gap12));
            gap12_sum = gap12_sum + gap12;
            gap12_count = gap12_count + 1;
        end
    end

    always @(posedge phi1) begin
        if (running && phi2_fall >= 0.0) begin
            gap21 = $realtime - phi2_fall;
            if (gap21 < GAP_MIN_NS) fail("gap", $sformatf("PHI2 to PHI1 gap %0.3f ns", gap21));
            if (gap12 >= 0.0 && (gap21 - gap12 > MATCH_NS || gap12 - gap21 > MATCH_NS))
                fail("gap", $sformatf("gaps differ: %0.3f and %0.3f ns", gap12, gap21));
            gap21_sum = gap21_sum + gap21;
            gap21_count = gap21_count + 1;
        end
    end

    // ringing of the model after an input step
    // The output is read in phase 2, where it holds. Upward crossings of its
    // settled value over the first few periods of the ring give the frequency.
    real sample_time [0:1023];
    real sample_value [0:1023];
    integer sample_count = 0;
    real ring_mhz = -1.0;

    always @(posedge phi2) begin
        if (running && $realtime > STEP_NS && sample_count < 1024) begin
            sample_time[sample_count] = $realtime;
            sample_value[sample_count] = vout;
            sample_count = sample_count + 1;
        end
    end

    task automatic measure_ring;
        real settled, first, last, fraction;
        integer index, crossings;
        settled = 0.0;
        crossings = 0;
        first = 0.0;
        last = 0.0;
        if (sample_count < RING_CYCLES + SETTLED_CYCLES) begin
            fail("ring", $sformatf("only %0d output samples after the step", sample_count));
            return;
        end
        for (index = sample_count - SETTLED_CYCLES; index < sample_count; index = index + 1)
            settled = settled + sample_value[index] / SETTLED_CYCLES;
        for (index = 1; index < RING_CYCLES; index = index + 1) begin
            if (sample_value[index - 1] < settled && sample_value[index] >= settled) begin
                fraction = (settled - sample_value[index - 1]) / (sample_value[index] - sample_value[index - 1]);
                last = sample_time[index - 1] + fraction * (sample_time[index] - sample_time[index - 1]);
                if (crossings == 0) first = last;
                crossings = crossings + 1;
            end
        end
        if (crossings < 3) begin
            fail("ring", $sformatf("%0d upward crossings in %0d samples", crossings, RING_CYCLES));
            return;
        end
        ring_mhz = 1.0e3 * (crossings - 1) / (last - first);
        if (ring_mhz < RING_MIN_MHZ || ring_mhz > RING_MAX_MHZ)
            fail("ring", $sformatf("the model rings at %0.3f MHz", ring_mhz));
    endtask

    // summary
    initial begin
        #(RELEASE_NS + RUN_CYCLES * CLOCK_NS);
        measure_ring;
        if (gap12_count < RUN_CYCLES / 2 || gap21_count < RUN_CYCLES / 2)
            fail("phase_order", $sformatf("only %0d and %0d gaps seen", gap12_count, gap21_count));
        if (lag1_count < RUN_CYCLES / 2 || lag2_count < RUN_CYCLES / 2)
            fail("delayed_edge", $sformatf("only %0d and %0d delayed edges seen", lag1_count, lag2_count));
        $display("RESULT release_edges %0d", release_edges);
        $display("RESULT gap12_ns %0.4f", gap12_count ? gap12_sum / gap12_count : -1.0);
        $display("RESULT gap21_ns %0.4f", gap21_count ? gap21_sum / gap21_count : -1.0);
        $display("RESULT lag1_ns %0.4f", lag1_count ? lag1_sum / lag1_count : -1.0);
        $display("RESULT lag2_ns %0.4f", lag2_count ? lag2_sum / lag2_count : -1.0);
        $display("RESULT ring_mhz %0.4f", ring_mhz);
        $display("RESULT failures %0d", failures);
        $finish;
    end

endmodule
