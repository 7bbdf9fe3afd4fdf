// The capacitor draws of the former model: for each seed from +first= on, +count= seeds, the unit normals
// that Icarus's $dist_normal gives in turn from that seed, +per_seed= of them, one seed a line. The former
// model seeded draw k with 1000 + k and took its 26 non-empty capacitors in this order.
module consecutive_seeds;
    int first, count, per_seed, seed;
    initial begin
        if (!$value$plusargs("first=%d", first) || !$value$plusargs("count=%d", count) || !$value$plusargs("per_seed=%d", per_seed))
            $fatal(1, "give +first= +count= +per_seed=");
        for (int k = 0; k < count; k++) begin
            seed = first + k;
            for (int n = 0; n < per_seed; n++) $write("%0.6f ", real'($dist_normal(seed, 0, 1000000)) / 1.0e6);
            $write("\n");
        end
        $finish;
    end
endmodule
