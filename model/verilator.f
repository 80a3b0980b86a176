--binary
--timing
-j 1
--unroll-count 1
