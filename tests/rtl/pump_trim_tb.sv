// Checks the trim index on both sides of every edge, and table writes.
`timescale 1ns / 1ps

module pump_trim_tb;

    reg         ref_clk = 1'b0;
    reg         rst_n;
    reg  [12:0] target = 13'd6400;
    reg         write = 1'b0;
    reg  [3:0]  write_index = 4'd0;
    reg  [4:0]  write_data = 5'd0;
    reg  [3:0]  read_index = 4'd0;
    wire [4:0]  read_data, trim;
    wire [3:0]  index;

    pump_trim dut (
        .ref_clk(ref_clk), .rst_n(rst_n), .target(target), .write(write),
        .write_index(write_index), .write_data(write_data), .read_index(read_index),
        .read_data(read_data), .index(index), .trim(trim)
    );

    integer errors = 0;
    integer edge_number;

    task automatic expect_index(input [12:0] value, input [3:0] want);
        target = value;
        #1;
        if (index !== want || trim !== {want, 1'b0}) begin
            $display("FAIL target %0d: index %0d, trim %0d, expected %0d", value, index, trim, want);
            errors = errors + 1;
        end
    endtask

    initial begin
        rst_n = 1'b0;
        #1 rst_n = 1'b1;

        // an edge lies above the target only when the target is below it
        expect_index(13'd7000, 4'd0);
        for (edge_number = 0; edge_number < 15; edge_number = edge_number + 1) begin
            expect_index(13'(6880 - 48 * edge_number), 4'(edge_number));
            expect_index(13'(6879 - 48 * edge_number), 4'(edge_number + 1));
        end
        expect_index(13'd6144, 4'd15);

        // a write reaches the table and the trim output
        target = 13'd6500;
        write_index = 4'd8;
        write_data = 5'd29;
        write = 1'b1;
        #1 ref_clk = 1'b1;
        #1 ref_clk = 1'b0;
        write = 1'b0;
        read_index = 4'd8;
        #1;
        if (read_data !== 5'd29 || index !== 4'd8 || trim !== 5'd29) begin
            $display("FAIL write: read %0d, index %0d, trim %0d", read_data, index, trim);
            errors = errors + 1;
        end

        if (errors == 0) $display("PASS");
        else $display("FAIL %0d checks", errors);
        $finish;
    end

endmodule
