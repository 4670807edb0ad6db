# Curves runs with two parameters

tools/curves.py joined the parameters of a run into one `--at q_set=0,rs_vcm=100`. signoff sim reads commas as a sweep of one parameter, so it ran q_set at 0 and at the text `rs_vcm=100`, and build/curves/loop_q0 held two run folders (tt_q_set_0.0 and tt_q_set_rs_vcm_100). The response tool then refused the folder, which it expects to be single. Each parameter now gets its own `--at`, with a test of the command line. The second parameter was needed because the loop bench carries rows at a stiff vcm source, which signoff sim runs beside the bench's own condition unless rs_vcm is named.
