* kakdif threshold spread testbench
* ---------------------------------------------------------------------------
* spread.sp   Ratio of each threshold sink to its unit, one operating point
* ---------------------------------------------------------------------------
* Both sense nodes are held at 5 UT, the nominal trip, where the sinks are
* saturated. A detector's offset moves its trip by about 0.5 UT, which
* changes a saturated sink's current by under 1%, so the ratio's spread
* is taken here from one operating point for every mismatch sample, and the
* threshold testbench gives each trip at the corners.
* The operating point is reached by raising the bench's Ibias reference from
* a quarter of its value, because a direct one fails in about a third of the
* samples on the regulated replicas' loops and falls back on a transient op
* that leaves them unsettled.

.include benches/blocks/threshold.inc

.control
dc iib 10p 40p 10p
let last         = length(v(g)) - 1
let sn_log_ratio = ln(i(vtn)[last] / i(vun)[last])
let sp_log_ratio = ln(i(vtp)[last] / i(vup)[last])
echo "sn_log_ratio = $&sn_log_ratio"
echo "sp_log_ratio = $&sp_log_ratio"
.endc

.end
