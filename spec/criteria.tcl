# Characterisation criteria

# Operating point of the nominal corner
set corner tt
set process_section mos_tt
set vdd 1.2
set temperature 25

# Transient settings
# A 50 ps step at the default trtol moved slews at the least load by up to 23 ps;
# trtol=1 with reltol=1e-5 lets the truncation error control place the steps instead.
# step_study_ps is the largest delay change against a step ten times smaller, from
# the step study in reports/step_study.md.
set max_step 50e-12
set reltol 1e-5
set trtol 1
set step_study_ps 0.160
set step_limit_ps 0.5

# Largest difference between the shift layer at zero and the kit netlist
# The zero check measured 0.001 ps on the delays and slews of CLK to Q and 0.006 ps on
# one setup of sg13g2_dfrbp_1. The bound is the search resolution, because two searches
# may close their brackets at different steps.
set zero_shift_ps 0.1

# Rule S: the output switches to its new level, delay at most this share over the reference
set pushout 0.10
# Reference separation of rule S, between 50 % points
set reference_separation 5e-9
# Rule K: the output stays within this share of the supply of its old level
set keep_band 0.10

# Constraint search
# A search brackets its prediction by the margin on both sides and doubles a side's
# distance until it holds; the first point of a table, which has no prediction, starts
# from the plan's guess with the scan step instead. scan_steps counts the doublings.
set resolution 0.1e-12
set iterations 24
set scan_step 20e-12
set scan_steps 10
# Margin around the neighbouring point's answer in the nominal run
set margin_nominal 2e-12
# Share of the change carried on along one axis that widens the nominal margin
set margin_share 0.25
# Margin around the nominal answer at the same point in a variant
set margin_variant 0.5e-12

# Statistical corners: every transistor shifted by corner_n of its own sigma
# A corner search starts at its reference point from the nominal answer moved by
# corner_n times the sum of absolute slope times sigma, and each later point from the
# nominal answer moved by the deviation carried from the points already found. The
# margin is the larger of margin_corner and margin_corner_share of that move.
set corner_n 3
set margin_corner 1e-12
set margin_corner_share 0.25

# Monte Carlo: every sample draws its shifts from its own generator, seeded from the
# base seed, the cell name and the sample index, so a sample is the same on every
# machine and in any order. The count is the request's least, 50, in CI and the main
# job alike; 50 samples give the standard deviation a standard error of about 10 %.
set montecarlo_seed 1
set montecarlo_samples 50
# A sample's search starts at its reference point from the nominal answer moved by the
# sample's linear prediction, and each later point from the nominal answer moved by the
# deviation carried from the points already found. The margin is the larger of
# margin_sample and margin_sample_share of that move, as for the corners.
set margin_sample 0.5e-12
set margin_sample_share 0.15

# Sigma grid: both ends and the middle of each axis, and the points below on both axes of
# every constraint and pulse-width table, in ns
# On the 3 by 3 grid the constraint sigma grows faster than linearly across 0.3294 to
# 2.5074 ns: at 1.263 ns on both axes the interpolated sigma of the four constraint tables
# of D on sg13g2_dfrbp_1 overstated their 50 samples by 2.50 to 3.40 ps against 2 ps
# (ci build at 0fc68a6), while the CLK to Q tables came within 1.5 ps. With 1.263 ns added
# the setup tables come within 0.92 ps at 1.8852 ns, the centre of the new upper interval.
set sigma_constraint_slews {1.263}
# Sigma at the point off the sigma grid against the table: 5 % or 2 ps, whichever is
# larger, the bound that the request sets for delays and slews at unseen points
set sigma_unseen_pct 5.0
set sigma_unseen_ps 2.0

# Implied sigma of a corner against the linear prediction at the reference point
# On sg13g2_dfrbp_1 (corner run of the ci scope at bec995d) the implied sigma of every
# delay and constraint came within 0.95 to 1.05 of the linear sum, and the transitions
# within 0.73 to 1.06, except the rising transitions of the CLK arc (0.42 to 0.51 on Q
# and Q_N), where the output pull-up's own slope alone exceeds what the shifted vector
# gives. A share of 0.3 holds the first, leaves out the second, and fails n taken
# twice or n multiplied where it divides (ratios of 3 and 9). The floor is twice the
# search resolution, the spread of two searches of one constraint.
set implied_share 0.3
set implied_floor_ps 0.2

# Noise of a slope: the noise transistors of a cell (spec/cells.tcl) are run again at
# noise_step_share of max_step, and the root mean square of the difference of their
# slope times sigma between the two steps, over the tables of one table word (cell_rise,
# rise_transition and so on) at one slope-grid position, is the noise there. A slope within
# noise_factor times that noise is taken for noise: it takes the positive direction and
# counts as zero in the linear prediction. Three times the root mean square leaves about
# one noise slope in 400 outside the floor where the noise is normal. noise_limit_ps is
# the most noise that the sensitivity stage accepts at max_step, from the noise study in
# reports/noise_study.md.
set noise_factor 3
# Finite-difference step of the sensitivity stage, in sigmas: every variant shifts its
# transistor by minus and plus slope_step of its own sigma. At one sigma the noise of the
# rising transition of CLK to Q of sg13g2_dfrbp_1 reached 0.138 ps against the 0.1 ps
# limit, and at two sigmas 0.056 ps (reports/noise_steps.md, clean-clone CI build at
# 4883319); a central difference over two sigmas carries only the third-order
# curvature of the response.
set slope_step 2
set noise_step_share 0.2
set noise_limit_ps 0.1

# Slope against a second simulation at half a sigma, as a share of the predicted change
# On CLK to Q cell_rise of sg13g2_dfrbp_1, XN2 at half its sigma (6.29 mV) moved the delay
# 2.58 ps against 2.66 ps predicted, a share of 0.029 from the curvature of the delay in
# the shift. A tenth leaves room for that curvature on another machine's run and still
# fails a slope off by a factor of 2 (a share of 1) or of the wrong sign (a share of 2).
set slope_check_share 0.1

# Settling after the end of an input ramp: base + ramp share + load slope
set settle_base 0.4e-9
set settle_ramp 0.25
set settle_load 12e-9
# Largest allowed departure from the rail at the end of a settling window
set settled_band 0.02

# Load points added to the kit's delay grid, in pF
# Bilinear interpolation at the centre of the kit's first load interval (1 to 23.4 fF)
# missed the Q_N fall transition of sg13g2_dfrbp_1 by up to 5.9 ps against a 3.6 ps
# bound. With 12.2 fF added, the centre of 1 to 12.2 fF still missed it by up to 3.2 ps
# against 2.8 ps (grid study at the commit that added 12.2 fF), so 6.6 fF splits that
# interval again. The grid study in reports/grid_study.md gives the current figures.
set added_loads {0.0066 0.0122}

# Slew points added to the pulse-width axis, in ns
# The low CLK pulse of sg13g2_slgcp_1 bends where the pulse turns from a trapezoid
# into a triangle, inside the first interval: at its centre, 0.0576 ns, linear
# interpolation missed a direct run by 7.53 ps against a 5.71 ps bound.
set added_pulse_slews {0.0576}

# Capacitance: index (0-based) of the delay-axis slew at which rise_capacitance and
# fall_capacitance are stated
# 0.0966 ns is the grid slew nearest the clock edge that sg13g2_slgcp_1 gives four
# flip-flops (about 0.07 ns from 20 % to 80 %). The ranges cover every slew of the axis.
set capacitance_slew_index 1
