# cython: language_level=3, boundscheck=False, wraparound=False, cdivision=True
# cython: initializedcheck=False, nonecheck=False
# ==========================================================================
# _kernel.pyx  compiled stepping loop, table lookups and measurement
# ==========================================================================
#
# The calculator (calculator.py) describes a driver as tables, time curves,
# the input ramp and a list of terms, and the loads as nodal capacitances and
# conductances. This kernel integrates every load of every system with the
# trapezoidal rule and returns the recorded waveforms and their delay and
# slew. It reads only the arrays it is given.
#
# A term adds sign * (T(x, y) - shift) * m to the current balance of one
# node: node 0 is the pin, whose terms sum to the driver current into the
# load network, and nodes 1 to M are the driver's internal nodes, whose
# terms must sum to zero. x and y are sources (a node voltage, a time curve
# or the input ramp), T is a table on a uniform grid, and m is a multiplier
# (one, a time curve, the input ramp's slope or the trapezoidal companion
# slope 2 (x - x_before) / h - slope_before of a node).

from libc.math cimport fabs
from libc.stdlib cimport malloc, realloc, free
from libc.string cimport memcpy

import numpy as np

from .errors import AldricError

cdef extern from *:
    """
    #ifndef ALDRIC_KERNEL_DIGEST
    #define ALDRIC_KERNEL_DIGEST ""
    #endif
    """
    const char *ALDRIC_KERNEL_DIGEST

# sha256 of this source at build time, which the calculator checks
DIGEST = ALDRIC_KERNEL_DIGEST.decode("ascii")

cdef enum:
    # Sources of the table axes, and multipliers
    K_SOURCE_NONE = -1        # the axis of a table with one row
    K_SOURCE_CURVE = 100      # + curve index
    K_SOURCE_INPUT = 200
    K_MULT_ONE = -1
    K_MULT_CURVE = 100        # + curve index
    K_MULT_SLOPE = 200        # slope of the input ramp
    K_MULT_COMPANION = 300    # + node index
    # Table modes: refused past the slack and extrapolated within it, refused
    # past the slack and held at the end within it, held at the end beyond the grid
    K_MODE_REFUSE = 0
    K_MODE_SNAP = 1
    K_MODE_CLAMP = 2
    # Failures
    K_FAIL_TABLE = 1
    K_FAIL_NEWTON = 2
    K_FAIL_STEP = 3
    K_FAIL_STEPS = 4
    K_FAIL_CROSSING = 5
    K_FAIL_MEMORY = 6

SOURCE_NONE, SOURCE_CURVE, SOURCE_INPUT = K_SOURCE_NONE, K_SOURCE_CURVE, K_SOURCE_INPUT
MULT_ONE, MULT_CURVE, MULT_SLOPE, MULT_COMPANION = K_MULT_ONE, K_MULT_CURVE, K_MULT_SLOPE, \
    K_MULT_COMPANION
MODE_REFUSE, MODE_SNAP, MODE_CLAMP = K_MODE_REFUSE, K_MODE_SNAP, K_MODE_CLAMP
FAIL_TABLE, FAIL_NEWTON, FAIL_STEP, FAIL_STEPS, FAIL_CROSSING, FAIL_MEMORY = \
    K_FAIL_TABLE, K_FAIL_NEWTON, K_FAIL_STEP, K_FAIL_STEPS, K_FAIL_CROSSING, K_FAIL_MEMORY

DEF MAX_NODES = 8
DEF MAX_TERMS = 64
DEF CACHE = 32


class KernelFailure(AldricError):
    """A failure inside the kernel, with what the calculator needs for its message."""

    def __init__(self, kind, system, table=-1, axis=-1, value=0.0, time=0.0, load=-1):
        super().__init__(kind)
        self.kind, self.system, self.table, self.axis = kind, system, table, axis
        self.value, self.time, self.load = value, time, load


cdef struct Tables:
    const double *values
    const long *offset
    const long *rows
    const long *cols
    const double *axes         # x0, dx, y0, dy of each table
    const long *mode
    double slack


cdef struct Terms:
    long count
    const long *node
    const long *table
    const long *xsrc
    const long *ysrc
    const long *mult
    const double *sign
    const double *shift
    const long *jac


cdef struct Failure:
    int kind
    long table
    long axis
    double value
    double time
    long load


cdef inline int locate(double x, double start, double step, long count, long mode,
                       double slack, double *position) noexcept nogil:
    """Position on a uniform axis in steps from its start; 1 where refused."""
    cdef double p = (x - start) / step
    cdef double last = <double>(count - 1)
    if p != p:
        return 1
    if mode != K_MODE_CLAMP and not (p >= -slack and p <= last + slack):
        return 1
    if mode != K_MODE_REFUSE:
        if p < 0.0:
            p = 0.0
        if p > last:
            p = last
    position[0] = p
    return 0


cdef inline long segment(double p, long count, double *fraction) noexcept nogil:
    cdef long index = <long>p
    if index < 0:
        index = 0
    if index > count - 2:
        index = count - 2
    fraction[0] = p - index
    return index


cdef inline int lookup_row(const Tables *tb, long k, long i, double fg, double y,
                           double *value, double *slope_x, double *slope_y,
                           Failure *fail) noexcept nogil:
    """Value of table k and its slopes on row position i + fg, at y."""
    cdef long cols = tb.cols[k], j
    cdef const double *v = tb.values + tb.offset[k]
    cdef const double *axes = tb.axes + 4 * k
    cdef double py, fv, v00, v01, v10, v11
    if locate(y, axes[2], axes[3], cols, tb.mode[k], tb.slack, &py):
        fail.kind, fail.table, fail.axis, fail.value = K_FAIL_TABLE, k, 1, y
        return 1
    j = segment(py, cols, &fv)
    if tb.rows[k] == 1:
        v00, v01 = v[j], v[j + 1]
        value[0] = v00 + fv * (v01 - v00)
        slope_x[0] = 0.0
        slope_y[0] = (v01 - v00) / axes[3]
        return 0
    v00, v01 = v[i * cols + j], v[i * cols + j + 1]
    v10, v11 = v[(i + 1) * cols + j], v[(i + 1) * cols + j + 1]
    value[0] = ((1 - fg) * (1 - fv) * v00 + fg * (1 - fv) * v10 + (1 - fg) * fv * v01
                + fg * fv * v11)
    slope_x[0] = ((1 - fv) * (v10 - v00) + fv * (v11 - v01)) / axes[1]
    slope_y[0] = ((1 - fg) * (v01 - v00) + fg * (v11 - v10)) / axes[3]
    return 0


cdef inline int row_of(const Tables *tb, long k, double x, long *i, double *fg,
                       Failure *fail) noexcept nogil:
    """Row position of x in table k, 0 for a table of one row."""
    cdef double px
    cdef const double *axes = tb.axes + 4 * k
    if tb.rows[k] == 1:
        i[0], fg[0] = 0, 0.0
        return 0
    if locate(x, axes[0], axes[1], tb.rows[k], tb.mode[k], tb.slack, &px):
        fail.kind, fail.table, fail.axis, fail.value = K_FAIL_TABLE, k, 0, x
        return 1
    i[0] = segment(px, tb.rows[k], fg)
    return 0


cdef int lookup(const Tables *tb, long k, double x, double y, double *value,
                double *slope_x, double *slope_y, Failure *fail) noexcept nogil:
    """Value of table k and its slopes, bilinear on two axes or linear on one."""
    cdef long i
    cdef double fg
    if row_of(tb, k, x, &i, &fg, fail):
        return 1
    return lookup_row(tb, k, i, fg, y, value, slope_x, slope_y, fail)


cdef inline double curve_at(const double *values, long count, double t0, double dt,
                            double t) noexcept nogil:
    """A time curve, held at its end values outside its axis."""
    cdef double p = (t - t0) / dt, fraction
    cdef long index
    if p <= 0:
        return values[0]
    if p >= count - 1:
        return values[count - 1]
    index = segment(p, count, &fraction)
    return values[index] + fraction * (values[index + 1] - values[index])


cdef inline void input_ramp(double t, double ramp, double before, double after,
                            double *value, double *slope) noexcept nogil:
    cdef double fraction = (t + ramp / 2) / ramp
    if fraction <= 0:
        value[0], slope[0] = before, 0.0
    elif fraction >= 1:
        value[0], slope[0] = after, 0.0
    else:
        value[0], slope[0] = before + fraction * (after - before), (after - before) / ramp


cdef inline double larger(double worst, double value) noexcept nogil:
    """The larger of two, NaN once either is NaN."""
    if worst != worst or value != value:
        return value + worst
    return value if value > worst else worst


cdef inline double source(long code, const double *x, const double *curves, double a) noexcept nogil:
    if code >= K_SOURCE_INPUT:
        return a
    if code >= K_SOURCE_CURVE:
        return curves[code - K_SOURCE_CURVE]
    return x[code]


cdef struct Rows:
    long index[MAX_TERMS]
    double fraction[MAX_TERMS]


cdef int time_rows(const Tables *tb, const Terms *tm, const double *curves, double a,
                   Rows *rows, Failure *fail) noexcept nogil:
    """Row positions of the terms whose row axis follows time alone, once per time point."""
    cdef long k, xs
    for k in range(tm.count):
        xs = tm.xsrc[k]
        if xs >= K_SOURCE_CURVE or xs == K_SOURCE_NONE:
            if row_of(tb, tm.table[k], source(xs, NULL, curves, a) if xs != K_SOURCE_NONE
                      else 0.0, &rows.index[k], &rows.fraction[k], fail):
                return 1
    return 0


cdef int forces(const Tables *tb, const Terms *tm, long nodes, const double *x,
                const double *companion, const double *curves, double a, double a_slope,
                double h, int jacobian, const Rows *rows, double *force, double *jac,
                Failure *fail) noexcept nogil:
    """Current balance of every node at x, and its Jacobian in x when asked.

    companion holds the trapezoidal slope of each node, and rows the row
    positions of the terms whose row axis follows time alone. Table slopes
    enter the Jacobian only for the terms that ask for them, and a companion
    multiplier adds 2 / h times the term's table value. A term of a clamped
    table whose time multiplier is zero adds nothing and is not looked up.
    """
    cdef long k, n, xs, ys, mc, i, table
    cdef double value, sx, sy, m, s, fg
    for n in range(nodes):
        force[n] = 0.0
    if jacobian:
        for n in range(nodes * nodes):
            jac[n] = 0.0
    for k in range(tm.count):
        xs, ys, mc, n, table = tm.xsrc[k], tm.ysrc[k], tm.mult[k], tm.node[k], tm.table[k]
        if mc == K_MULT_ONE:
            m = 1.0
        elif mc >= K_MULT_COMPANION:
            m = companion[mc - K_MULT_COMPANION]
        elif mc >= K_MULT_SLOPE:
            m = a_slope
        else:
            m = curves[mc - K_MULT_CURVE]
        if m == 0.0 and mc != K_MULT_ONE and mc < K_MULT_COMPANION \
                and tb.mode[table] == K_MODE_CLAMP:
            continue
        if xs >= K_SOURCE_CURVE or xs == K_SOURCE_NONE:
            i, fg = rows.index[k], rows.fraction[k]
        elif row_of(tb, table, x[xs], &i, &fg, fail):
            return 1
        if lookup_row(tb, table, i, fg, source(ys, x, curves, a), &value, &sx, &sy, fail):
            return 1
        value = value - tm.shift[k]
        s = tm.sign[k]
        if mc == K_MULT_ONE:
            force[n] = force[n] + s * value
        else:
            force[n] = force[n] + s * (value * m)
        if not jacobian:
            continue
        if tm.jac[k]:
            if 0 <= xs < K_SOURCE_CURVE:
                jac[n * nodes + xs] += s * (sx * m)
            if 0 <= ys < K_SOURCE_CURVE:
                jac[n * nodes + ys] += s * (sy * m)
        if mc >= K_MULT_COMPANION:
            jac[n * nodes + mc - K_MULT_COMPANION] += s * (2 * value / h)
    return 0


cdef int gauss_jordan(double *a, double *right, long n, long columns) noexcept nogil:
    """a reduced to the identity by Gauss-Jordan elimination with partial pivoting, and
    right (n rows of columns values) to the solution of a x = right; 1 where a is singular."""
    cdef long i, j, k, pivot
    cdef double best, factor, swap
    for k in range(n):
        pivot, best = k, fabs(a[k * n + k])
        for i in range(k + 1, n):
            if fabs(a[i * n + k]) > best:
                pivot, best = i, fabs(a[i * n + k])
        if best == 0.0:
            return 1
        if pivot != k:
            for j in range(n):
                swap = a[k * n + j]; a[k * n + j] = a[pivot * n + j]; a[pivot * n + j] = swap
            for j in range(columns):
                swap = right[k * columns + j]
                right[k * columns + j] = right[pivot * columns + j]
                right[pivot * columns + j] = swap
        factor = a[k * n + k]
        for j in range(n):
            a[k * n + j] /= factor
        for j in range(columns):
            right[k * columns + j] /= factor
        for i in range(n):
            if i != k and a[i * n + k] != 0.0:
                factor = a[i * n + k]
                for j in range(n):
                    a[i * n + j] -= factor * a[k * n + j]
                for j in range(columns):
                    right[i * columns + j] -= factor * right[k * columns + j]
    return 0


cdef int invert(double *a, double *inverse, long n) noexcept nogil:
    """Inverse of a dense matrix; a is destroyed."""
    cdef long i, j
    for i in range(n):
        for j in range(n):
            inverse[i * n + j] = 1.0 if i == j else 0.0
    return gauss_jordan(a, inverse, n, n)


cdef double hermite_crossing(const double *time, const double *volts, const double *slope,
                             long count, long stride, double level, int rising,
                             long halvings, int *found) noexcept nogil:
    """First crossing of a level in the edge direction, by cubic Hermite interpolation."""
    cdef long index = -1, i
    cdef double t0, t1, v0, v1, h, m0, m1, low = 0.0, high = 1.0, s, value
    for i in range(count):
        if (volts[i * stride] >= level) if rising else (volts[i * stride] <= level):
            index = i
            break
    if index <= 0:
        found[0] = 0
        return 0.0
    found[0] = 1
    t0, t1 = time[index - 1], time[index]
    v0, v1 = volts[(index - 1) * stride], volts[index * stride]
    h = t1 - t0
    m0, m1 = slope[(index - 1) * stride] * h, slope[index * stride] * h
    for i in range(halvings):
        s = 0.5 * (low + high)
        value = ((2 * s * s * s - 3 * s * s + 1) * v0 + (s * s * s - 2 * s * s + s) * m0
                 + (-2 * s * s * s + 3 * s * s) * v1 + (s * s * s - s * s) * m1)
        if (value >= level) == rising:
            high = s
        else:
            low = s
    return t0 + 0.5 * (low + high) * h


cdef struct Record:
    long count
    long capacity
    long batch
    double *time
    double *pin
    double *far
    double *pin_slope
    double *far_slope


cdef int grown(double **values, long count) noexcept nogil:
    """values reallocated to count doubles; 1 where memory runs out, values kept."""
    cdef double *p = <double *>realloc(values[0], count * sizeof(double))
    if p == NULL:
        return 1
    values[0] = p
    return 0


cdef int record_grow(Record *r) noexcept nogil:
    cdef long capacity = 2 * r.capacity if r.capacity else 256
    if (grown(&r.time, capacity) or grown(&r.pin, capacity * r.batch)
            or grown(&r.far, capacity * r.batch) or grown(&r.pin_slope, capacity * r.batch)
            or grown(&r.far_slope, capacity * r.batch)):
        return 1
    r.capacity = capacity
    return 0


cdef void record_free(Record *r) noexcept nogil:
    free(r.time)
    free(r.pin)
    free(r.far)
    free(r.pin_slope)
    free(r.far_slope)


cdef int node_slopes(long batch, const long *size, const long *cap_at, const long *g_at,
                     const double *caps, const double *g, const double *v, const double *f,
                     double *slope) noexcept nogil:
    """dV/dt of every node from the wire currents and the driver current at the pin."""
    cdef long b, i, j, n, c0, g0
    cdef double flow
    for b in range(batch):
        n, c0, g0 = size[b], cap_at[b], g_at[b]
        for i in range(n):
            flow = 0.0
            for j in range(n):
                flow = flow + g[g0 + i * n + j] * v[c0 + j]
            flow = -flow
            if i == 0:
                flow = flow + f[b]
            slope[c0 + i] = flow / caps[c0 + i]
    return 0


cdef int record_step(Record *rec, double t, long batch, const long *far, const long *cap_at,
                     const double *v, const double *slope) noexcept nogil:
    cdef long b, row
    if rec.count == rec.capacity:
        if record_grow(rec):
            return 1
    row = rec.count * batch
    rec.time[rec.count] = t
    for b in range(batch):
        rec.pin[row + b] = v[cap_at[b]]
        rec.far[row + b] = v[cap_at[b] + far[b]]
        rec.pin_slope[row + b] = slope[cap_at[b]]
        rec.far_slope[row + b] = slope[cap_at[b] + far[b]]
    rec.count += 1
    return 0


cdef int run_system(const Tables *tb, const Terms *tm, long internal,
                    const double *curve_values, const long *curve_offset,
                    const long *curve_count, const double *curve_axes, long curves,
                    const double *scalars, const double *node_start,
                    long batch, const long *size, const long *far, const long *cap_at,
                    const long *g_at, const double *caps, const double *g,
                    const double *limits, const long *counts, Record *rec,
                    Failure *fail) noexcept nogil:
    """One driver into a batch of loads, on one common time grid."""
    cdef double t_start = scalars[0], t_moving = scalars[1], dt = scalars[2]
    cdef double v_start = scalars[3], v_end = scalars[4], ramp = scalars[5]
    cdef double before = scalars[6], after = scalars[7]
    cdef int rising = scalars[8] > 0.5
    cdef double lte_limit = limits[0], lte_grow = limits[1], newton_tol = limits[2]
    cdef long steps_per_span = counts[0], newton_limit = counts[1], max_steps = counts[2]
    cdef long max_halvings = counts[3]
    cdef long nodes = internal + 1, total = cap_at[batch - 1] + size[batch - 1]
    cdef long gtotal = g_at[batch - 1] + size[batch - 1] * size[batch - 1]
    cdef long b, i, j, k, n, c0, g0, steps = 0, halvings = 0, iteration, slot, filled = 0
    cdef long next_slot = 0, remaining
    cdef char *done = NULL
    cdef double t = t_start, h = dt, h_span, target, t_next, a, a_slope, worst, error
    cdef double third, h_previous = 0.0, value, det, step_pin, step_gate, r_pin, r_gate
    cdef double aa, bb, cc, dd, col0, base0
    cdef int has_previous = 0, converged, settled, goto_done = 0
    cdef double cv[16]
    cdef double x[MAX_NODES]
    cdef double comp[MAX_NODES]
    cdef double force[MAX_NODES]
    cdef double jac[MAX_NODES * MAX_NODES]
    cdef double rhs[MAX_NODES]
    cdef Rows rows
    cdef double cache_h[CACHE]
    cdef double *cache_inv[CACHE]
    cdef double *inverse
    cdef double *work = NULL
    cdef double *v = NULL
    cdef double *slope = NULL
    cdef double *v_next = NULL
    cdef double *slope_next = NULL
    cdef double *known = NULL
    cdef double *base = NULL
    cdef double *f = NULL
    cdef double *f_next = NULL
    cdef double *xi = NULL
    cdef double *si = NULL
    cdef double *guess = NULL
    cdef double *si_next = NULL
    cdef double *previous = NULL
    cdef long per = total + batch * internal
    cdef int status = 0

    if nodes > MAX_NODES or curves > 16 or tm.count > MAX_TERMS:
        fail.kind = K_FAIL_MEMORY
        return 1
    for slot in range(CACHE):
        cache_inv[slot] = NULL
    v = <double *>malloc(total * sizeof(double))
    slope = <double *>malloc(total * sizeof(double))
    v_next = <double *>malloc(total * sizeof(double))
    slope_next = <double *>malloc(total * sizeof(double))
    known = <double *>malloc(total * sizeof(double))
    base = <double *>malloc(total * sizeof(double))
    f = <double *>malloc(batch * sizeof(double))
    f_next = <double *>malloc(batch * sizeof(double))
    xi = <double *>malloc((batch * internal + 1) * sizeof(double))
    si = <double *>malloc((batch * internal + 1) * sizeof(double))
    si_next = <double *>malloc((batch * internal + 1) * sizeof(double))
    guess = <double *>malloc(batch * nodes * sizeof(double))
    previous = <double *>malloc(per * sizeof(double))
    work = <double *>malloc(gtotal * sizeof(double))
    done = <char *>malloc(batch * sizeof(char))
    if (done == NULL or v == NULL or slope == NULL or v_next == NULL or slope_next == NULL or known == NULL
            or base == NULL or f == NULL or f_next == NULL or xi == NULL or si == NULL
            or si_next == NULL or guess == NULL or previous == NULL or work == NULL):
        fail.kind = K_FAIL_MEMORY
        status = 1
        goto_done = 1

    if not goto_done:
        target = v_end - 0.05 * (v_end - v_start)
        h_span = (t_moving - t) / steps_per_span
        for i in range(total):
            v[i] = v_start
        for b in range(batch):
            for k in range(internal):
                xi[b * internal + k] = node_start[k]
                si[b * internal + k] = 0.0

        # The driver current at the start, every companion slope zero
        for k in range(curves):
            cv[k] = curve_at(curve_values + curve_offset[k], curve_count[k],
                             curve_axes[2 * k], curve_axes[2 * k + 1], t)
        input_ramp(t, ramp, before, after, &a, &a_slope)
        if time_rows(tb, tm, cv, a, &rows, fail):
            fail.time = t
            status = 1
        for n in range(nodes):
            comp[n] = 0.0
        for b in range(batch if status == 0 else 0):
            x[0] = v[cap_at[b]]
            for k in range(internal):
                x[k + 1] = xi[b * internal + k]
            if forces(tb, tm, nodes, x, comp, cv, a, a_slope, h, 0, &rows, force, jac, fail):
                fail.time = t
                fail.load = b
                status = 1
                break
            f[b] = force[0]

    if not goto_done and status == 0:
        node_slopes(batch, size, cap_at, g_at, caps, g, v, f, slope)
        status = record_step(rec, t, batch, far, cap_at, v, slope)
        if status:
            fail.kind = K_FAIL_MEMORY

    while not goto_done and status == 0:
        settled = t >= t_moving
        if settled:
            for i in range(total):
                if not ((v[i] >= target) if rising else (v[i] <= target)):
                    settled = 0
                    break
        if settled:
            break
        steps += 1
        if steps > max_steps:
            fail.kind, fail.time = K_FAIL_STEPS, t
            status = 1
            break
        if t < t_moving and h_span < h:
            h = h_span
        t_next = t + h

        # Inverse of C / h + G / 2 of every load, kept per step size
        inverse = NULL
        for slot in range(filled):
            if cache_h[slot] == h:
                inverse = cache_inv[slot]
                break
        if inverse == NULL:
            if filled < CACHE:
                slot = filled
                filled += 1
                cache_inv[slot] = <double *>malloc(gtotal * sizeof(double))
                if cache_inv[slot] == NULL:
                    fail.kind = K_FAIL_MEMORY
                    status = 1
                    break
            else:
                slot = next_slot
                next_slot = (next_slot + 1) % CACHE
            cache_h[slot] = h
            inverse = cache_inv[slot]
            for b in range(batch):
                n, c0, g0 = size[b], cap_at[b], g_at[b]
                for i in range(n * n):
                    work[g0 + i] = g[g0 + i] / 2
                for i in range(n):
                    work[g0 + i * n + i] += caps[c0 + i] / h
                if invert(work + g0, inverse + g0, n):
                    fail.kind, fail.time = K_FAIL_STEP, t_next
                    status = 1
                    break
            if status:
                break

        # Wire nodes eliminated: v_next = base + f_next / 2 * column
        for b in range(batch):
            n, c0, g0 = size[b], cap_at[b], g_at[b]
            for i in range(n):
                value = 0.0
                for j in range(n):
                    value = value + g[g0 + i * n + j] * v[c0 + j]
                known[c0 + i] = caps[c0 + i] / h * v[c0 + i] - 0.5 * value
            known[c0] += 0.5 * f[b]
            for i in range(n):
                value = 0.0
                for j in range(n):
                    value = value + inverse[g0 + i * n + j] * known[c0 + j]
                base[c0 + i] = value

        # Newton on the pin and the internal nodes of every load together
        for k in range(curves):
            cv[k] = curve_at(curve_values + curve_offset[k], curve_count[k],
                             curve_axes[2 * k], curve_axes[2 * k + 1], t_next)
        input_ramp(t_next, ramp, before, after, &a, &a_slope)
        if time_rows(tb, tm, cv, a, &rows, fail):
            fail.time = t_next
            status = 1
            break
        for b in range(batch):
            guess[b * nodes] = v[cap_at[b]] + h * slope[cap_at[b]]
            for k in range(internal):
                guess[b * nodes + k + 1] = xi[b * internal + k] + h * si[b * internal + k]
        # Each load iterates until its own step is below the tolerance
        for b in range(batch):
            done[b] = 0
        remaining = batch
        converged = 0
        for iteration in range(newton_limit):
            for b in range(batch):
                if done[b]:
                    continue
                c0, g0 = cap_at[b], g_at[b]
                col0 = inverse[g0]
                base0 = base[c0]
                for k in range(nodes):
                    x[k] = guess[b * nodes + k]
                comp[0] = 2 * (x[0] - v[c0]) / h - slope[c0]
                for k in range(internal):
                    comp[k + 1] = 2 * (x[k + 1] - xi[b * internal + k]) / h \
                        - si[b * internal + k]
                if forces(tb, tm, nodes, x, comp, cv, a, a_slope, h, 1, &rows, force, jac, fail):
                    fail.time, fail.load = t_next, b
                    status = 1
                    break
                r_pin = x[0] - base0 - 0.5 * col0 * force[0]
                if internal == 0:
                    step_pin = r_pin / (1 - 0.5 * col0 * jac[0])
                    guess[b * nodes] = x[0] - step_pin
                    worst = fabs(step_pin)
                elif internal == 1:
                    r_gate = -force[1]
                    aa = 1 - 0.5 * col0 * jac[0]
                    bb = -0.5 * col0 * jac[1]
                    cc = -jac[2]
                    dd = -jac[3]
                    det = aa * dd - bb * cc
                    step_pin = (dd * r_pin - bb * r_gate) / det
                    step_gate = (aa * r_gate - cc * r_pin) / det
                    guess[b * nodes] = x[0] - step_pin
                    guess[b * nodes + 1] = x[1] - step_gate
                    worst = larger(fabs(step_pin), fabs(step_gate))
                else:
                    rhs[0] = r_pin
                    for k in range(nodes):
                        jac[k] = -0.5 * col0 * jac[k]
                    jac[0] += 1.0
                    for k in range(1, nodes):
                        rhs[k] = -force[k]
                    for k in range(nodes, nodes * nodes):
                        jac[k] = -jac[k]
                    worst = 0.0
                    if gauss_jordan(jac, rhs, nodes, 1):
                        worst = 1e300
                    for k in range(nodes):
                        guess[b * nodes + k] = x[k] - rhs[k]
                        worst = larger(worst, fabs(rhs[k]))
                if worst < newton_tol:
                    done[b] = 1
                    remaining -= 1
            if status:
                break
            if remaining == 0:
                converged = 1
                break
        if status:
            break
        if not converged:
            halvings += 1
            if halvings > max_halvings:
                fail.kind, fail.time = K_FAIL_NEWTON, t_next
                status = 1
                break
            h /= 2
            continue

        # Driver current and internal slopes at the converged point
        for b in range(batch):
            c0 = cap_at[b]
            for k in range(nodes):
                x[k] = guess[b * nodes + k]
            comp[0] = 2 * (x[0] - v[c0]) / h - slope[c0]
            for k in range(internal):
                comp[k + 1] = 2 * (x[k + 1] - xi[b * internal + k]) / h - si[b * internal + k]
                si_next[b * internal + k] = comp[k + 1]
            if forces(tb, tm, nodes, x, comp, cv, a, a_slope, h, 0, &rows, force, jac, fail):
                fail.time, fail.load = t_next, b
                status = 1
                break
            f_next[b] = force[0]
        if status:
            break
        for b in range(batch):
            n, c0, g0 = size[b], cap_at[b], g_at[b]
            for i in range(n):
                v_next[c0 + i] = base[c0 + i] + 0.5 * f_next[b] * inverse[g0 + i * n]
        node_slopes(batch, size, cap_at, g_at, caps, g, v_next, f_next, slope_next)

        # Local error of the trapezoidal rule from three slopes of every node
        error = 0.0
        if has_previous:
            for i in range(total):
                third = 2 * ((slope_next[i] - slope[i]) / h
                             - (slope[i] - previous[i]) / h_previous) / (h + h_previous)
                value = h * h * h / 12 * fabs(third)
                error = larger(error, value)
            for i in range(batch * internal):
                third = 2 * ((si_next[i] - si[i]) / h
                             - (si[i] - previous[total + i]) / h_previous) / (h + h_previous)
                value = h * h * h / 12 * fabs(third)
                error = larger(error, value)
        if error > lte_limit or error != error:
            halvings += 1
            if halvings > max_halvings:
                fail.kind, fail.time = K_FAIL_STEP, t_next
                status = 1
                break
            h /= 2
            continue
        halvings = 0
        memcpy(previous, slope, total * sizeof(double))
        if internal:
            memcpy(previous + total, si, batch * internal * sizeof(double))
        h_previous = h
        has_previous = 1
        for b in range(batch):
            for k in range(internal):
                xi[b * internal + k] = guess[b * nodes + k + 1]
        memcpy(si, si_next, (batch * internal + 1) * sizeof(double))
        t = t_next
        memcpy(v, v_next, total * sizeof(double))
        memcpy(slope, slope_next, total * sizeof(double))
        memcpy(f, f_next, batch * sizeof(double))
        if record_step(rec, t, batch, far, cap_at, v, slope):
            fail.kind = K_FAIL_MEMORY
            status = 1
            break
        if error < lte_grow:
            h *= 2

    for slot in range(filled):
        free(cache_inv[slot])
    free(v); free(slope); free(v_next); free(slope_next); free(known); free(base)
    free(f); free(f_next); free(xi); free(si); free(si_next); free(guess); free(previous)
    free(work)
    free(done)
    return status


cdef class Prepared:
    """Tables, terms and settings of one view of one model arc, packed once for many calls."""
    cdef double[::1] table_values, table_axes, term_sign, term_shift, limits, levels
    cdef long[::1] table_offset, table_rows, table_cols, table_mode
    cdef long[::1] term_node, term_table, term_x, term_y, term_mult, term_jac, counts
    cdef long internal, curves, crossing_halvings
    cdef Tables tb
    cdef Terms tm

    def __init__(self, double[::1] table_values, long[::1] table_offset, long[::1] table_rows,
                 long[::1] table_cols, double[::1] table_axes, long[::1] table_mode,
                 double slack, long[::1] term_node, long[::1] term_table, long[::1] term_x,
                 long[::1] term_y, long[::1] term_mult, double[::1] term_sign,
                 double[::1] term_shift, long[::1] term_jac, long internal, long curves,
                 double[::1] limits, long[::1] counts, double[::1] levels,
                 long crossing_halvings):
        self.table_values, self.table_offset = table_values, table_offset
        self.table_rows, self.table_cols = table_rows, table_cols
        self.table_axes, self.table_mode = table_axes, table_mode
        self.term_node, self.term_table, self.term_x, self.term_y = term_node, term_table, \
            term_x, term_y
        self.term_mult, self.term_sign, self.term_shift, self.term_jac = term_mult, term_sign, \
            term_shift, term_jac
        self.internal, self.curves, self.crossing_halvings = internal, curves, crossing_halvings
        self.limits, self.counts, self.levels = limits, counts, levels
        self.tb.values, self.tb.offset = &self.table_values[0], &self.table_offset[0]
        self.tb.rows, self.tb.cols = &self.table_rows[0], &self.table_cols[0]
        self.tb.axes, self.tb.mode, self.tb.slack = &self.table_axes[0], &self.table_mode[0], \
            slack
        self.tm.count = term_node.shape[0]
        self.tm.node, self.tm.table = &self.term_node[0], &self.term_table[0]
        self.tm.xsrc, self.tm.ysrc = &self.term_x[0], &self.term_y[0]
        self.tm.mult, self.tm.sign = &self.term_mult[0], &self.term_sign[0]
        self.tm.shift, self.tm.jac = &self.term_shift[0], &self.term_jac[0]


def integrate(Prepared prepared, double[::1] curve_values, long[:, ::1] curve_index,
              double[:, ::1] curve_axes, double[:, ::1] scalars, double[:, ::1] node_start,
              long[::1] system_loads, long[:, ::1] loads, double[::1] caps,
              double[::1] conductance):
    """Every system into its loads; the recorded waveforms and delay and slew of each load.

    curve_index holds the offset and length of each curve in curve_values
    and curve_axes its t0 and dt, the curves of one system after each other.
    scalars holds per system t_start, t_moving, dt, v_start, v_end, ramp, the
    input levels before and after and 1 for a rising output, and
    system_loads the number of loads of each system. loads holds per load
    its node count, its far node and 1 where its far end is measured, and
    caps and conductance their stacked capacitances and conductance
    matrices. Returns one (time, pin, far, pin slope, far slope) record per
    system and an array of pin delay, pin slew, far delay and far slew per
    load, NaN where no far end is measured.
    """
    cdef long internal = prepared.internal, curves_per_system = prepared.curves
    cdef long crossing_halvings = prepared.crossing_halvings
    cdef double[::1] levels = prepared.levels
    cdef long total_loads = loads.shape[0]
    cdef long[::1] size = np.ascontiguousarray(np.asarray(loads)[:, 0])
    cdef long[::1] far = np.ascontiguousarray(np.asarray(loads)[:, 1])
    cdef long[::1] measure_far = np.ascontiguousarray(np.asarray(loads)[:, 2])
    cdef long[::1] curve_offset = np.ascontiguousarray(np.asarray(curve_index)[:, 0])
    cdef long[::1] curve_count = np.ascontiguousarray(np.asarray(curve_index)[:, 1])
    cdef long systems = scalars.shape[0], s, b, first = 0, count, row, i, level_index
    cdef Tables *tb = &prepared.tb
    cdef Terms *tm = &prepared.tm
    cdef Failure fail
    cdef Record rec
    cdef int status, found, rising
    cdef double crossing[3]
    cdef double[:, ::1] figures
    cdef long[::1] cap_at = np.zeros(total_loads, dtype=np.int64)
    cdef long[::1] g_at = np.zeros(total_loads, dtype=np.int64)
    cdef long c_run = 0, g_run = 0, start_c, start_g
    cdef double *times_p
    cdef double[::1] out_time
    cdef double[:, ::1] out_pin, out_far, out_pin_slope, out_far_slope

    for b in range(total_loads):
        cap_at[b] = c_run
        g_at[b] = g_run
        c_run += size[b]
        g_run += size[b] * size[b]
    figures = np.full((total_loads, 4), np.nan)
    records = []
    for s in range(systems):
        count = system_loads[s]
        rec.count, rec.capacity, rec.batch = 0, 0, count
        rec.time = rec.pin = rec.far = rec.pin_slope = rec.far_slope = NULL
        fail.kind, fail.table, fail.axis, fail.value, fail.time, fail.load = 0, -1, -1, 0.0, 0.0, -1
        start_c, start_g = cap_at[first], g_at[first]
        # Offsets of this system's loads start at its first load
        for b in range(first, first + count):
            cap_at[b] -= start_c
            g_at[b] -= start_g
        with nogil:
            status = run_system(tb, tm, internal,
                                &curve_values[0], &curve_offset[s * curves_per_system],
                                &curve_count[s * curves_per_system],
                                &curve_axes[s * curves_per_system, 0], curves_per_system,
                                &scalars[s, 0], &node_start[s, 0] if internal else NULL,
                                count, &size[first], &far[first], &cap_at[first],
                                &g_at[first], &caps[start_c], &conductance[start_g],
                                &prepared.limits[0], &prepared.counts[0], &rec, &fail)
        for b in range(first, first + count):
            cap_at[b] += start_c
            g_at[b] += start_g
        if status:
            record_free(&rec)
            raise KernelFailure(fail.kind, s, fail.table, fail.axis, fail.value, fail.time,
                                fail.load)
        out_time = np.empty(rec.count)
        out_pin = np.empty((rec.count, count))
        out_far = np.empty((rec.count, count))
        out_pin_slope = np.empty((rec.count, count))
        out_far_slope = np.empty((rec.count, count))
        if rec.count:
            memcpy(&out_time[0], rec.time, rec.count * sizeof(double))
            memcpy(&out_pin[0, 0], rec.pin, rec.count * count * sizeof(double))
            memcpy(&out_far[0, 0], rec.far, rec.count * count * sizeof(double))
            memcpy(&out_pin_slope[0, 0], rec.pin_slope, rec.count * count * sizeof(double))
            memcpy(&out_far_slope[0, 0], rec.far_slope, rec.count * count * sizeof(double))
        record_free(&rec)

        # Delay and slew of every load, at the pin and where asked at the far end
        rising = scalars[s, 8] > 0.5
        for b in range(count):
            for row in range(2):
                if row == 1 and not measure_far[first + b]:
                    continue
                for level_index in range(3):
                    crossing[level_index] = hermite_crossing(
                        &out_time[0], (&out_pin[0, b]) if row == 0 else (&out_far[0, b]),
                        (&out_pin_slope[0, b]) if row == 0 else (&out_far_slope[0, b]),
                        out_time.shape[0], count, levels[level_index], rising,
                        crossing_halvings, &found)
                    if not found:
                        raise KernelFailure(K_FAIL_CROSSING, s, -1, level_index,
                                            levels[level_index], 0.0, b)
                figures[first + b, 2 * row] = crossing[0]
                figures[first + b, 2 * row + 1] = (crossing[2] - crossing[1]) if rising \
                    else (crossing[1] - crossing[2])
        records.append((np.asarray(out_time), np.asarray(out_pin), np.asarray(out_far),
                        np.asarray(out_pin_slope), np.asarray(out_far_slope)))
        first += count
    return records, np.asarray(figures)


# ==========================================================================
# Driver curves between capture slews
# ==========================================================================

cdef int level_times(const double *values, long count, double t0, double dt,
                     const double *levels, long nlevels, double no_swing, double *times,
                     long *missed) noexcept nogil:
    """First time the curve reaches each level of its swing; 1 without swing, 2 when
    a level is never reached (its index in missed)."""
    cdef double start = values[0], swing = values[count - 1] - values[0]
    cdef double reached, before, after, fraction, level
    cdef long i, k = 0
    if fabs(swing) < no_swing:
        return 1
    before = -1e300
    reached = -1e300
    for i in range(count):
        before = reached
        after = (values[i] - start) / swing
        if i == 0 or after > reached:
            reached = after
        while k < nlevels and reached >= levels[k]:
            level = levels[k]
            if i == 0:
                times[k] = t0
            else:
                fraction = (level - before) / (reached - before) if reached > before else 0.0
                times[k] = (t0 + dt * (i - 1)) + fraction * dt
            k += 1
        if k == nlevels:
            return 0
    missed[0] = k
    return 2


cdef void merge_order(const double *key, long *order, long *spare, long count) noexcept nogil:
    """Stable ascending order of key, by bottom-up merge sort of indices."""
    cdef long width = 1, left, middle, right, i, j, k
    cdef long *source = order
    cdef long *target = spare
    cdef long *swap
    for i in range(count):
        order[i] = i
    while width < count:
        left = 0
        while left < count:
            middle = left + width if left + width < count else count
            right = left + 2 * width if left + 2 * width < count else count
            i, j, k = left, middle, left
            while i < middle and j < right:
                if key[source[j]] < key[source[i]]:
                    target[k] = source[j]
                    j += 1
                else:
                    target[k] = source[i]
                    i += 1
                k += 1
            while i < middle:
                target[k] = source[i]
                i += 1
                k += 1
            while j < right:
                target[k] = source[j]
                j += 1
                k += 1
            left += 2 * width
        swap = source
        source = target
        target = swap
        width *= 2
    if source != order:
        memcpy(order, source, count * sizeof(long))


def blend(double[::1] a, double a_t0, double a_dt, double[::1] b, double b_t0, double b_dt,
          double ramp_a, double ramp_b, double weight, double[::1] levels, long samples,
          double no_swing):
    """Two capture slews blended by level times interpolated linearly in slew.

    Returns (t0, dt, values) on the finer of the two time steps, or raises
    ValueError naming the level a curve never reaches.
    """
    cdef long na = a.shape[0], nb = b.shape[0], nl = levels.shape[0], i, k, n, count, j
    cdef long status_a, status_b, missed = 0, grid_count
    cdef double *la = <double *>malloc(nl * sizeof(double))
    cdef double *lb = <double *>malloc(nl * sizeof(double))
    cdef double start_a, start_b, lead, tail, step, span_a, span_b, fraction, offset
    cdef double a_end = a_t0 + a_dt * (na - 1), b_end = b_t0 + b_dt * (nb - 1)
    cdef double share_a, share_b, total, delta, x, first, last
    cdef double *ta
    cdef double *tb
    cdef double *sa
    cdef double *sb
    cdef double *times
    cdef double *values
    cdef long *order
    cdef long *spare
    cdef double[::1] out
    if la == NULL or lb == NULL:
        free(la)
        free(lb)
        raise MemoryError()
    status_a = level_times(&a[0], na, a_t0, a_dt, &levels[0], nl, no_swing, la, &missed)
    if status_a == 2:
        free(la)
        free(lb)
        raise ValueError(levels[missed])
    status_b = level_times(&b[0], nb, b_t0, b_dt, &levels[0], nl, no_swing, lb, &missed)
    if status_b == 2:
        free(la)
        free(lb)
        raise ValueError(levels[missed])
    if status_a or status_b:
        free(la)
        free(lb)
        total = (1 - weight) * a[na - 1] + weight * b[nb - 1]
        return (a_t0 if a_t0 < b_t0 else b_t0), (a_dt if a_dt < b_dt else b_dt), \
            np.array([total, total])

    # Sample times of both curves, with the time stretch of each sample
    count = samples * (nl + 1) + 4 * samples
    ta = <double *>malloc(count * sizeof(double))
    tb = <double *>malloc(count * sizeof(double))
    sa = <double *>malloc(count * sizeof(double))
    sb = <double *>malloc(count * sizeof(double))
    times = <double *>malloc(count * sizeof(double))
    values = <double *>malloc(count * sizeof(double))
    order = <long *>malloc(count * sizeof(long))
    spare = <long *>malloc(count * sizeof(long))
    n = 0

    # Before the first level
    start_a = -ramp_a / 2 if -ramp_a / 2 < la[0] else la[0]
    start_b = -ramp_b / 2 if -ramp_b / 2 < lb[0] else lb[0]
    lead = start_a - a_t0
    if start_b - b_t0 > lead:
        lead = start_b - b_t0
    if lead < 0.0:
        lead = 0.0
    step = (0.0 - lead) / samples
    for i in range(samples):
        offset = i * step + lead
        ta[n], tb[n], sa[n], sb[n] = start_a - offset, start_b - offset, 1.0, 1.0
        n += 1
    step = 1.0 / samples
    span_a, span_b = la[0] - start_a, lb[0] - start_b
    for i in range(samples):
        fraction = i * step
        ta[n], tb[n] = start_a + fraction * span_a, start_b + fraction * span_b
        sa[n], sb[n] = span_a, span_b
        n += 1

    # Between levels
    for k in range(nl - 1):
        span_a, span_b = la[k + 1] - la[k], lb[k + 1] - lb[k]
        for i in range(samples):
            fraction = i * step
            ta[n], tb[n] = la[k] + fraction * span_a, lb[k] + fraction * span_b
            sa[n], sb[n] = span_a, span_b
            n += 1

    # After the last level
    tail = a_end - la[nl - 1]
    if b_end - lb[nl - 1] > tail:
        tail = b_end - lb[nl - 1]
    if tail < 0.0:
        tail = 0.0
    step = tail / (4 * samples - 1)
    for i in range(4 * samples):
        offset = i * step if step != 0.0 else (i / (4.0 * samples - 1)) * tail
        if i == 4 * samples - 1:
            offset = tail
        ta[n], tb[n], sa[n], sb[n] = la[nl - 1] + offset, lb[nl - 1] + offset, 1.0, 1.0
        n += 1

    # Values blended in proportion to each curve's local time stretch
    for i in range(n):
        share_a = (1 - weight) * sa[i]
        share_b = weight * sb[i]
        total = share_a + share_b
        if total <= 0:
            share_a, share_b, total = 1 - weight, weight, 1.0
        times[i] = (1 - weight) * ta[i] + weight * tb[i]
        values[i] = (share_a * curve_at(&a[0], na, a_t0, a_dt, ta[i])
                     + share_b * curve_at(&b[0], nb, b_t0, b_dt, tb[i])) / total
    merge_order(times, order, spare, n)
    for i in range(n):
        ta[i] = times[order[i]]
        tb[i] = values[order[i]]

    # Resampled on the finer time step
    step = a_dt if a_dt < b_dt else b_dt
    first, last = ta[0], ta[n - 1] + step
    grid_count = <long>np.ceil((last - first) / step)
    if grid_count < 1:
        grid_count = 1
    out = np.empty(grid_count)
    delta = (first + step) - first
    j = 0
    for i in range(grid_count):
        x = first if i == 0 else (first + step if i == 1 else first + i * delta)
        if x > ta[n - 1]:
            out[i] = tb[n - 1]
            continue
        if x < ta[0]:
            out[i] = tb[0]
            continue
        while j + 1 < n and ta[j + 1] <= x:
            j += 1
        if j == n - 1 or ta[j] == x:
            out[i] = tb[j]
        else:
            out[i] = (tb[j + 1] - tb[j]) / (ta[j + 1] - ta[j]) * (x - ta[j]) + tb[j]
    free(la); free(lb); free(ta); free(tb); free(sa); free(sb); free(times); free(values)
    free(order); free(spare)
    return first, step, np.asarray(out)


# ==========================================================================
# Static operating point of the IBIS view
# ==========================================================================

def ibis_static(double[::1] pullup, double[::1] pulldown, double v0, double dv, double ku,
                double kd, double low, double high, long halvings, double slack):
    """Pin voltage where Ku Ipu(V) + Kd Ipd(V) is zero, by bisection between low and high.

    Returns NaN where the current has one sign at both ends, and raises
    ValueError with the refused voltage where the curves do not reach.
    """
    cdef double f_low, f_high, sign, middle
    cdef long i
    f_low = iv_total(pullup, pulldown, v0, dv, ku, kd, low, slack)
    f_high = iv_total(pullup, pulldown, v0, dv, ku, kd, high, slack)
    if f_low * f_high > 0:
        return float("nan")
    sign = (f_low > 0) - (f_low < 0)
    for i in range(halvings):
        middle = 0.5 * (low + high)
        if sign * iv_total(pullup, pulldown, v0, dv, ku, kd, middle, slack) <= 0:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


cdef double iv_total(double[::1] pullup, double[::1] pulldown, double v0, double dv,
                     double ku, double kd, double v, double slack) except? -1e300:
    cdef double p, fraction
    cdef long count = pullup.shape[0], index
    if locate(v, v0, dv, count, K_MODE_SNAP, slack, &p):
        raise ValueError(v)
    index = segment(p, count, &fraction)
    return (ku * (pullup[index] + fraction * (pullup[index + 1] - pullup[index]))
            + kd * (pulldown[index] + fraction * (pulldown[index + 1] - pulldown[index])))


# ==========================================================================
# Lookups as the stepping loop makes them
# ==========================================================================

def curve_values(double[::1] values, double t0, double dt, double[::1] times):
    """A driver curve at many times, held at its end values outside its axis."""
    cdef long i
    cdef double[::1] out = np.empty(times.shape[0])
    for i in range(times.shape[0]):
        out[i] = curve_at(&values[0], values.shape[0], t0, dt, times[i])
    return np.asarray(out)


def table_values(double[:, ::1] values, double x0, double dx, double y0, double dy, long mode,
                 double slack, double[::1] xs, double[::1] ys):
    """Value and slopes of one table at many points, or ValueError (axis, value) where refused."""
    cdef Tables tb
    cdef Failure fail
    cdef long offset = 0, rows = values.shape[0], cols = values.shape[1], i
    cdef double axes[4]
    cdef double[:, ::1] out = np.empty((xs.shape[0], 3))
    axes[0], axes[1], axes[2], axes[3] = x0, dx, y0, dy
    tb.values, tb.offset, tb.rows, tb.cols = &values[0, 0], &offset, &rows, &cols
    tb.axes, tb.mode, tb.slack = axes, &mode, slack
    for i in range(xs.shape[0]):
        if lookup(&tb, 0, xs[i], ys[i], &out[i, 0], &out[i, 1], &out[i, 2], &fail):
            raise ValueError(fail.axis, fail.value)
    return np.asarray(out)
