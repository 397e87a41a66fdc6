# A lock window that ends as CKR returns

CKR stops with REF, but DIV keeps running, so a lock window that spans a pause counts the DIV
edges of the gap. The pause reaches the CKR side through a toggle flag and three flops, two or
three cycles after CKR returns. A window that ended in those cycles was judged at once, showed a
mismatch of some 40 counts and raised LOL before the pause could void it. The lock detector now
holds every window's verdict for three cycles and drops it when a pause arrives in that time. The
lock-detector testbench has a case with a window that ends two cycles before the pause is reported,
and fails without the delay.
