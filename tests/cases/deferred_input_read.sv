// Input of tests/test_harness_deferred.py: three reads of cnt that the deferred write would change,
// beside the port, a same-named connection and a sampling flip-flop that it allows.
module deferred_input_read (
    input  logic       refb,
    input  logic [3:0] cnt,
    output logic [3:0] sampled,
    output logic       odd,
    output logic [3:0] moved
);
    always_ff @(posedge refb)
        sampled <= cnt;
    assign odd = cnt[0];
    always_ff @(posedge cnt[3])
        moved <= sampled;
    inner u_inner (.cnt(cnt), .other(cnt));
endmodule
