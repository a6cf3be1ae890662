// The array model alone at its default parameters: two reads, a double select and one program.
`timescale 1ns/1ps

module array_model_check;

    logic        ren = 1'b0, sae = 1'b0, vsel = 1'b0, pulse = 1'b0, park = 1'b0;
    logic [15:0] wl = '0, col = '0, pcol = '0;
    logic        dout;

    otter_fuse_array_model array (
        .ren(ren), .sae(sae), .vsel(vsel), .pulse(pulse), .park(park),
        .wl(wl), .col(col), .pcol(pcol), .dout(dout)
    );

    int failures = 0;

    task automatic expect_that(input string name, input bit good);
        if (!good) begin
            failures++;
            $display("FAIL %0t ps: %s", $time, name);
        end
    endtask

    task automatic read(input int row, input int column);
        wl = 16'd1 << row;
        #20 col = 16'd1 << column;
        #10 sae = 1'b1;
        #10 sae = 1'b0;
        col = '0;
        wl  = '0;
    endtask

    realtime pulse_start;

    initial begin
        array.set_fuse(3, 5, 300.0);
        array.set_fuse(4, 5, 1000.0);
        array.set_fuse(7, 9, 200.0);
        array.set_opening_charge(7, 9, 12.0e-3 * 1.0e-6);

        // READS
        #10 ren = 1'b1;
        read(3, 5);
        expect_that($sformatf("300 ohm read %b", dout), dout === 1'b0);
        read(4, 5);
        expect_that($sformatf("1 kohm read %b", dout), dout === 1'b1);

        // DOUBLE SELECT
        wl = 16'd1 << 4;
        #20 col = 16'b11 << 5;
        #10 sae = 1'b1;
        #10 sae = 1'b0;
        expect_that($sformatf("double select read %b", dout), dout === 1'bx);
        col = '0;
        wl  = '0;
        #10 ren = 1'b0;

        // PROGRAM
        // The row's gate is up 50 ns after wl and the pulse starts 100 ns after it. 200 ohm takes
        // the whole 12 mA, so the fuse opens once 12 nC have passed, 1 us into the pulse.
        #10 vsel = 1'b1;
        #40 wl = 16'd1 << 7;
        pcol = 16'd1 << 9;
        #100 pulse = 1'b1;
        pulse_start = $realtime;
        #50 expect_that($sformatf("program current %g A into (%0d, %0d)", array.current, array.target_row,
                                  array.target_column),
                        array.target_row == 7 && array.target_column == 9 && array.current == 12.0e-3);
        #1000 expect_that($sformatf("opened at %g s to %g ohm", array.t_opened[7][9], array.rfuse[7][9]),
                          array.t_opened[7][9] * 1.0e9 > pulse_start + 999.0
                          && array.t_opened[7][9] * 1.0e9 < pulse_start + 1001.0
                          && array.rfuse[7][9] == 3.0e3);
        #50 pulse = 1'b0;
        #1 expect_that($sformatf("current %g A after the pulse", array.current), array.current == 0.0);
        expect_that($sformatf("charge %g C", array.charge[7][9]), array.charge[7][9] > 11.99e-9);
        #10 wl = '0;
        pcol = '0;
        #10 vsel = 1'b0;

        // READ BACK
        #20 ren = 1'b1;
        read(7, 9);
        expect_that($sformatf("programmed fuse read %b", dout), dout === 1'b1);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
