// sinc3 decimator testbench
`timescale 1ns / 1ps

module sweda_sinc3_tb;

    localparam LIMIT = 1 << 19;

    reg                clk = 1'b0;
    reg                rst = 1'b1;
    reg                bit_in = 1'b0;
    wire signed [21:0] word;
    wire               valid;

    reg                bits [0:LIMIT - 1];
    reg [8*1024-1:0]   bits_path;
    reg [8*1024-1:0]   words_path;
    integer            count;
    integer            index;
    integer            written;
    integer            handle;

    sweda_sinc3 dut (
        .clk(clk),
        .rst(rst),
        .bit_in(bit_in),
        .word(word),
        .valid(valid)
    );

    // 2.56 MHz clock
    always #195.3125 clk = ~clk;

    // Write each word at the falling edge after its strobe
    always @(negedge clk) begin
        if (valid && handle != 0) begin
            $fdisplay(handle, "%0d", word);
            written = written + 1;
        end
    end

    initial begin
        handle = 0;
        written = 0;

        // Read the arguments and the bits
        if (!$value$plusargs("bits=%s", bits_path) || !$value$plusargs("words=%s", words_path)
                || !$value$plusargs("count=%d", count)) begin
            $fatal(1, "FAIL: usage: vvp TESTBENCH +bits=FILE +words=FILE +count=N");
        end
        if (count < 128 || count % 128 != 0 || count > LIMIT) begin
            $fatal(1, "FAIL: a count of %0d bits is not a multiple of 128 up to %0d", count, LIMIT);
        end
        $readmemb(bits_path, bits, 0, count - 1);

        // Check that the file held the count; the numpy model refuses a longer file
        for (index = 0; index < count; index = index + 1) begin
            if (bits[index] !== 1'b0 && bits[index] !== 1'b1) begin
                $fatal(1, "FAIL: %0s holds %0d bits, not %0d", bits_path, index, count);
            end
        end
        handle = $fopen(words_path, "w");
        if (handle == 0) begin
            $fatal(1, "FAIL: cannot write %0s", words_path);
        end
        $display("sinc3 testbench: %0d bits from %0s", count, bits_path);

        // Release the reset, then present one bit before each rising edge
        @(negedge clk);
        @(negedge clk);
        rst = 1'b0;
        for (index = 0; index < count; index = index + 1) begin
            bit_in = bits[index];
            @(negedge clk);
        end
        @(negedge clk);
        $fclose(handle);

        // Check the number of words
        if (written != count / 128) begin
            $fatal(1, "FAIL: %0d words written, not %0d", written, count / 128);
        end
        $display("sinc3 testbench: %0d words to %0s", written, words_path);
        $finish;
    end

endmodule
