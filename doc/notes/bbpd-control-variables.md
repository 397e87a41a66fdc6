# Testbench scripts: ngspice control pitfalls

Two pitfalls of the ngspice control language cost runs here. First, `<` and `>` inside a `let`
line are shell redirections, not comparisons: `let x = a > 5.3n` wrote a stray file named `5.3n`
into the benches folder. Comparisons must use `lt`, `gt` and `eq`. Second, every `tran` opens a
new plot, and vectors made with `let` in an earlier plot are no longer visible, so a bisection
that kept its bounds in vectors silently stopped after one step. Anything carried from one run to
the next is now a variable made with `set "$&vector"`, and every measure threshold is recomputed
after each run.
