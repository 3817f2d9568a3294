// ------------------------------------------------------------------
// lowtide_shift_tb.v : gate-level testbench of the shift register
// ------------------------------------------------------------------
`timescale 1ns / 1ps
`default_nettype none

module lowtide_shift_tb;

    // ==============================================================
    // Phases and pattern
    // ==============================================================

    localparam real PERIOD = 10.0;
    localparam      STAGES = 16;
    localparam      BITS   = 40;

    // phi1 is high for 3/8 of a period from T/8, phi2 half a period later;
    // din moves at mid-period, while phi1 is low
    reg  [BITS-1:0] pattern = 40'h9AC35E71B4;
    reg             din  = 1'b0;
    reg             phi1 = 1'b0;
    reg             phi2 = 1'b0;
    wire            dout, doutb, one, zero;
    integer         checks = 0;
    integer         errors = 0;

    lowtide_shift dut (.din(din), .phi1(phi1), .phi2(phi2), .dout(dout), .doutb(doutb),
                       .one(one), .zero(zero));

    always begin
        #(PERIOD / 8)     phi1 = 1'b1;
        #(PERIOD / 4)     phi1 = 1'b0;
        #(PERIOD / 4)     phi2 = 1'b1;
        #(PERIOD / 4)     phi2 = 1'b0;
        #(PERIOD / 8);
    end

    // ==============================================================
    // Checks
    // ==============================================================

    task automatic expect_stage(input integer stage, input active, input value);
        reg out, outb;
        begin
            case (stage)
                1:  begin out = dut.q1;  outb = dut.q1b;  end
                2:  begin out = dut.q2;  outb = dut.q2b;  end
                3:  begin out = dut.q3;  outb = dut.q3b;  end
                4:  begin out = dut.q4;  outb = dut.q4b;  end
                5:  begin out = dut.q5;  outb = dut.q5b;  end
                6:  begin out = dut.q6;  outb = dut.q6b;  end
                7:  begin out = dut.q7;  outb = dut.q7b;  end
                8:  begin out = dut.q8;  outb = dut.q8b;  end
                9:  begin out = dut.q9;  outb = dut.q9b;  end
                10: begin out = dut.q10; outb = dut.q10b; end
                11: begin out = dut.q11; outb = dut.q11b; end
                12: begin out = dut.q12; outb = dut.q12b; end
                13: begin out = dut.q13; outb = dut.q13b; end
                14: begin out = dut.q14; outb = dut.q14b; end
                15: begin out = dut.q15; outb = dut.q15b; end
                default: begin out = dout; outb = doutb; end
            endcase
            checks = checks + 1;
            if (active ? (out !== value || outb !== !value) : (out !== 1'b0 || outb !== 1'b0)) begin
                errors = errors + 1;
                if (errors <= 10)
                    $display("error: stage %0d at %0t ns: OUT %b OUTb %b, expected %s", stage, $time,
                             out, outb, active ? (value ? "1 0" : "0 1") : "0 0");
            end
        end
    endtask

    // Bit k enters before phi1's pulse of period k, so stage j shows it in
    // half-period slot k * 2 + j - 1 and rests low in the slots between
    integer slot, stage, offset;
    initial begin
        for (slot = 0; slot < 2 * BITS; slot = slot + 1) begin
            if (slot % 2 == 0 && slot / 2 < BITS)
                #0 din = pattern[slot / 2];
            #(PERIOD / 4);
            for (stage = 1; stage <= STAGES; stage = stage + 1) begin
                offset = slot - (stage - 1);
                if (offset >= 0 && offset % 2 == 0 && offset / 2 < BITS)
                    expect_stage(stage, 1'b1, pattern[offset / 2]);
                else if (offset >= 0 && offset % 2 == 1 && offset / 2 < BITS)
                    expect_stage(stage, 1'b0, 1'b0);
            end
            if (one !== 1'b1 || zero !== 1'b0) begin
                errors = errors + 1;
                $display("error: ties at %0t ns: one %b zero %b", $time, one, zero);
            end
            #(PERIOD / 4);
        end
        if (checks == 0)
            $display("FAIL no checks");
        else if (errors == 0)
            $display("PASS %0d checks", checks);
        else
            $display("FAIL %0d of %0d checks", errors, checks);
        $finish;
    end

endmodule

`default_nettype wire
