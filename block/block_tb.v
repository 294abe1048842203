// Gate-level testbench of the block, read by errorguard.gatesim
`timescale 1ns/1ps

module block_tb;
    reg west0, west1, north0, south0;
    wire east0, east1, east2, east3, east4, north1, north2, north3, north4, south1, south2, south3, south4, west2;
    integer step;

    block dut (
        .west0(west0), .west1(west1), .north0(north0), .south0(south0),
        .east0(east0), .east1(east1), .east2(east2), .east3(east3), .east4(east4),
        .north1(north1), .north2(north2), .north3(north3), .north4(north4),
        .south1(south1), .south2(south2), .south3(south3), .south4(south4), .west2(west2)
    );

    // output changes
    always @(east0) $display("change %0t east0 %b", $realtime, east0);
    always @(east1) $display("change %0t east1 %b", $realtime, east1);
    always @(east2) $display("change %0t east2 %b", $realtime, east2);
    always @(east3) $display("change %0t east3 %b", $realtime, east3);
    always @(east4) $display("change %0t east4 %b", $realtime, east4);
    always @(north1) $display("change %0t north1 %b", $realtime, north1);
    always @(north2) $display("change %0t north2 %b", $realtime, north2);
    always @(north3) $display("change %0t north3 %b", $realtime, north3);
    always @(north4) $display("change %0t north4 %b", $realtime, north4);
    always @(south1) $display("change %0t south1 %b", $realtime, south1);
    always @(south2) $display("change %0t south2 %b", $realtime, south2);
    always @(south3) $display("change %0t south3 %b", $realtime, south3);
    always @(south4) $display("change %0t south4 %b", $realtime, south4);
    always @(west2) $display("change %0t west2 %b", $realtime, west2);

    // the bench's own copies of the latches and the clock gate
    reg east3_held, east4_held, south4_held;
    reg north4_kept, north4_value;

    // One row per output: the input it follows, and whether it is inverted. The level shifter
    // keeps the polarity, so an odd number of inverters on the way inverts. A latch output has
    // its data and enable inputs, each with its polarity, and a clock gate output its clock and
    // enable inputs. The latches on the gated clock name north4 as their enable, so the gate
    // comes first. Their outputs are unknown until the gated clock first opens them.
    task outputs(input header);
        begin
            follow(header, "east0", "west0", west0, 0);
            follow(header, "east1", "west1", west1, 0);
            follow(header, "north1", "west1", west1, 1);
            follow(header, "north2", "north0", north0, 1);
            follow(header, "south1", "north0", north0, 0);
            follow(header, "east2", "north0", north0, 1);
            follow(header, "south2", "south0", south0, 1);
            follow(header, "north3", "south0", south0, 0);
            follow(header, "south3", "south0", south0, 0);
            follow(header, "west2", "south0", south0, 1);
            latch(header, "east3", "west0", west0, 0, "west1", west1, 1, east3_held);
            gate(header, "north4", "west1", west1, 0, "north0", north0, 0, north4_kept, north4_value);
            latch(header, "east4", "west0", west0, 1, "north4", north4_value, 0, east4_held);
            latch(header, "south4", "south0", south0, 1, "north4", north4_value, 0, south4_held);
        end
    endtask

    task follow(input header, input [8*8-1:0] name, input [8*8-1:0] source, input value, input inverted);
        if (header)
            $display("follows %0s %0s %0s", name, source, inverted ? "inverted" : "same");
        else
            $display("expect %0d %0s %b", step, name, value ^ inverted);
    endtask

    task latch(input header, input [8*8-1:0] name, input [8*8-1:0] data_name, input data, input data_inverted,
               input [8*8-1:0] enable_name, input enable, input enable_inverted, inout held);
        if (header)
            $display("latches %0s %0s %0s %0s %0s", name, data_name, data_inverted ? "inverted" : "same",
                     enable_name, enable_inverted ? "inverted" : "same");
        else begin
            if (enable ^ enable_inverted)
                held = data ^ data_inverted;
            $display("expect %0d %0s %b", step, name, held);
        end
    endtask

    task gate(input header, input [8*8-1:0] name, input [8*8-1:0] clock_name, input clock, input clock_inverted,
              input [8*8-1:0] enable_name, input enable, input enable_inverted, inout kept, output value);
        if (header)
            $display("gates %0s %0s %0s %0s %0s", name, clock_name, clock_inverted ? "inverted" : "same",
                     enable_name, enable_inverted ? "inverted" : "same");
        else begin
            if (!(clock ^ clock_inverted))
                kept = enable ^ enable_inverted;
            value = (clock ^ clock_inverted) & kept;
            $display("expect %0d %0s %b", step, name, value);
        end
    endtask

    // Edges are printed here rather than by monitors on the inputs, because a monitor may not be
    // waiting yet when the first values are driven at time 0.
    task apply(input [3:0] value);
        begin
            $display("step %0d %0t", step, $realtime);
            if (value[3] !== west0) $display("edge %0t west0 %b", $realtime, value[3]);
            if (value[2] !== west1) $display("edge %0t west1 %b", $realtime, value[2]);
            if (value[1] !== north0) $display("edge %0t north0 %b", $realtime, value[1]);
            if (value[0] !== south0) $display("edge %0t south0 %b", $realtime, value[0]);
            {west0, west1, north0, south0} = value;
            #20;
            outputs(0);
            step = step + 1;
        end
    endtask

    // Each chain takes under 3 ns, so 20 ns per step leaves every output settled.
    initial begin
        $timeformat(-12, 0, "", 0);
        step = 0;
        outputs(1);

        // start, then each input alone
        apply(4'b0000);
        apply(4'b1000);
        apply(4'b0000);
        apply(4'b0100);
        apply(4'b0000);
        apply(4'b0010);
        apply(4'b0000);
        apply(4'b0001);
        apply(4'b0000);

        // The latch is open while west1 is low: close it, change its data, open it with the new
        // value, and the same with the data falling.
        apply(4'b0100);
        apply(4'b1100);
        apply(4'b1000);
        apply(4'b1100);
        apply(4'b0100);
        apply(4'b0000);

        // All four together, with the latch opening as its data rises, then three falling back.
        // A step that closes the latch as its data changes would be a race, so west1 rises alone.
        apply(4'b0100);
        apply(4'b1011);
        apply(4'b0000);

        // The clock gate passes west1 while north0, taken while west1 is low, is high. Enable it,
        // open the latches on north4, change their data while open and while closed, and open
        // them again on the new values.
        apply(4'b0010);
        apply(4'b0110);
        apply(4'b1110);
        apply(4'b1111);
        apply(4'b1011);
        apply(4'b0011);
        apply(4'b0010);
        apply(4'b0110);

        // north0 falls while west1 is high, so the gate keeps passing until west1 falls, and
        // then stays off: the latches hold through west1 rising, and north0 rising while west1
        // is high is not taken either.
        apply(4'b0100);
        apply(4'b0000);
        apply(4'b1000);
        apply(4'b1001);
        apply(4'b1101);
        apply(4'b1111);

        // taken with west1 low, so the next rise opens the latches on falling data
        apply(4'b1011);
        apply(4'b1111);
        apply(4'b1011);
        apply(4'b0000);

        $display("done %0t", $realtime);
        $finish(0);
    end
endmodule
