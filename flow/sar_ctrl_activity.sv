`timescale 1ns/1ps

// a second top level beside the logic bench, which dumps the controller over its first 100 frames
module sar_ctrl_activity;

    string path;

    initial begin
        if (!$value$plusargs("vcd=%s", path))
            $fatal(1, "no +vcd=FILE given");
        $dumpfile(path);
        $dumpvars(1, sar_ctrl_tb.dut);
        #100000;
        $finish;
    end

endmodule
