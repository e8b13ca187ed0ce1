// Column scan of one bank

real diff [64];
real settled [64];
int  awake_sum;
int  awake_edges;

// Scan columns as the sequencer does. Keep each column's difference at the
// sample instant and its settled difference, and count the pairs awake in
// every half-clock of the scan.
task automatic scan(input int first, input int count);
    @(posedge clk);
    pre_sel <= column_bit(first);
    #1;
    awake_sum += ones(pre_sel);
    awake_edges++;
    for (int i = 0; i <= count; i++) begin
        @(posedge clk);
        out_sel <= (i < count) ? column_bit(first + i) : 64'd0;
        pre_sel <= (i < count) ? (column_bit(first + i) | ((i + 1 < count) ? column_bit(first + i + 1) : 64'd0)) : 64'd0;
        #1;
        if (i > 0)
            diff[first + i - 1] = sample_s - sample_r;
        if (i < count) begin
            settled[first + i] = bank.target_s[first + i] - bank.target_r[first + i];
            awake_sum += ones(pre_sel);
            awake_edges++;
        end
    end
endtask
