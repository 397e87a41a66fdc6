# Behavioural loop: digital nets named like analog ones

The first behavioural loop ran with every logic output and every stand-in output stuck half way
at 0.35 V, the dac_bridge level for an unknown state. The bridges had been written as
`Ain [REF INJ_EN] [ref enable]`, and ngspice ignores case in net names, so `REF` and `ref` were one
net, driven by the bridge that was meant to read it. The same pattern sat in the bbpd, divider and
cosim bridges. Every digital net now carries a `_d` suffix (`ref_d`, `ckr_d`), and `cosim.inc`
says why next to its bridges. A one-gate check deck found it in a second, so a new stand-in
should get one before it goes into the loop.
