// ---------------------------------------------------------------------------
// bringup.c  Bring-up code on the register port of tarvik_ctrl
// ---------------------------------------------------------------------------

#include <stdio.h>
#include <stdlib.h>
#include <string.h>

#include "bringup.h"

// ---------------------------------------------------------------------------
// Register map
// ---------------------------------------------------------------------------

enum {
    REG_CONTROL = 0,
    REG_RATIO   = 1,
    REG_BAND    = 2,
    REG_PUMP    = 3,
    REG_WINDOW  = 4,
    REG_STATUS  = 5,
    REG_STICKY  = 6
};

#define CONTROL_ENABLE    0x04u
#define CONTROL_RESTART   0x02u
#define CONTROL_AUTO      0x01u
#define BAND_OVERRIDE     0x10u
#define STATUS_LOCKED     0x40u
#define STATUS_SEARCHING  0x20u
#define STATUS_FAILED     0x10u
#define STATUS_BAND       0x0fu
#define STICKY_LOST_LOCK  0x02u
#define STICKY_FAILED     0x01u

// rdata is registered, so it answers the address set two calls earlier
#define READ_LATENCY  2
// reads are ignored for this many calls after a write, until it has acted
#define WRITE_QUIET   5
#define START_CYCLES  12
#define REGISTERS     7
#define RATIO_RESET   3
#define WINDOW_RESET  16
#define QUEUE_LENGTH  8

// ---------------------------------------------------------------------------
// Settings, from the d_cosim instance's sim_args
// ---------------------------------------------------------------------------

static struct {
    int    ratio;
    int    change;
    int    auto_recover;
    int    override_band;
    int    hold;
    double timeout_us;
} settings = {16, 0, 1, -1, 0, 8.0};

static int ratio_code(int ratio)
{
    switch (ratio) {
    case 8:  return 0;
    case 10: return 1;
    case 12: return 2;
    case 16: return 3;
    default: return -1;
    }
}

static int setting(const char *arg, const char *name, const char **value)
{
    size_t length = strlen(name);
    if (arg[0] != '+' || strncmp(arg + 1, name, length) != 0 || arg[length + 1] != '=')
        return 0;
    *value = arg + length + 2;
    return 1;
}

static int whole(const char *text, int low, int high, int *out)
{
    char *end;
    long value = strtol(text, &end, 10);
    if (*text == '\0' || *end != '\0' || value < low || value > high)
        return 0;
    *out = (int)value;
    return 1;
}

int tarvik_bringup_args(int argc, const char *const *argv)
{
    int bad = 0;
    for (int k = 0; k < argc; ++k) {
        const char *arg = argv[k], *value;
        int ok = 1;
        if (setting(arg, "ratio", &value)) {
            ok = whole(value, 8, 16, &settings.ratio) && ratio_code(settings.ratio) >= 0;
        } else if (setting(arg, "change", &value)) {
            ok = whole(value, 8, 16, &settings.change) && ratio_code(settings.change) >= 0;
        } else if (setting(arg, "auto_recover", &value)) {
            ok = whole(value, 0, 1, &settings.auto_recover);
        } else if (setting(arg, "override", &value)) {
            ok = whole(value, 0, 15, &settings.override_band);
        } else if (setting(arg, "hold", &value)) {
            ok = whole(value, 1, 255, &settings.hold);
        } else if (setting(arg, "timeout_us", &value)) {
            int microseconds = 0;
            ok = whole(value, 1, 1000, &microseconds);
            settings.timeout_us = microseconds;
        } else {
            ok = 0;
        }
        if (!ok) {
            printf("tarvik_bringup error: argument %s is not understood\n", arg);
            bad = 1;
        }
    }
    printf("tarvik_bringup ratio=%d change=%d auto_recover=%d override=%d "
           "hold=%d timeout_us=%g\n", settings.ratio, settings.change,
           settings.auto_recover, settings.override_band, settings.hold,
           settings.timeout_us);
    fflush(stdout);
    return bad ? -1 : 0;
}

// ---------------------------------------------------------------------------
// State
// ---------------------------------------------------------------------------

typedef enum { PHASE_START, PHASE_WAIT_LOCK, PHASE_MONITOR, PHASE_DONE } phase_t;

static struct {
    phase_t      phase;
    long         cycle;
    double       now;
    const char  *step;
    double       step_start;
    int          issued[READ_LATENCY];
    int          quiet;
    int          status;
    int          sticky;
    int          value[REGISTERS];
    int          band;
    int          steps;
    int          failures;
    int          change_done;
    int          failed_seen;
    int          queue_addr[QUEUE_LENGTH];
    int          queue_data[QUEUE_LENGTH];
    int          queued;
} run = {PHASE_START, 0, 0.0, "power_up", 0.0, {REG_STATUS, REG_STATUS}, READ_LATENCY,
         -1, -1, {-1, -1, -1, -1, -1, -1, -1}, -1, 0, 0, 0, 0, {0}, {0}, 0};

void tarvik_bringup_time(double seconds)
{
    run.now = seconds;
}

static void report(const char *step, const char *result, const char *detail)
{
    printf("tarvik_bringup t_us=%.4f step=%s result=%s band=%d%s%s\n", run.now * 1e6,
           step, result, run.band, detail[0] ? " " : "", detail);
    fflush(stdout);
}

static void queue_write(int addr, int data)
{
    if (run.queued == QUEUE_LENGTH) {
        report("queue", "failed", "reason=overflow");
        return;
    }
    run.queue_addr[run.queued] = addr;
    run.queue_data[run.queued] = data;
    run.queued++;
}

static void begin_step(const char *step)
{
    run.step = step;
    run.step_start = run.now;
    run.status = -1;
    run.sticky = -1;
    run.failed_seen = 0;
    run.phase = PHASE_WAIT_LOCK;
}

static void end_step(int ok, const char *detail)
{
    char text[160];
    snprintf(text, sizeof text, "took_us=%.4f%s%s", (run.now - run.step_start) * 1e6,
             detail[0] ? " " : "", detail);
    report(run.step, ok ? "ok" : "failed", text);
    run.steps++;
    if (!ok)
        run.failures++;
}

static unsigned int control_word(unsigned int extra)
{
    return CONTROL_ENABLE | (settings.auto_recover ? CONTROL_AUTO : 0u) | extra;
}

// ---------------------------------------------------------------------------
// Steps
// ---------------------------------------------------------------------------

// Reset values are checked first, because a logic that missed its reset
// still searches and locks, only with the wrong hold count.
static void power_up(void)
{
    char detail[96];
    if (run.cycle < START_CYCLES)
        return;
    if (run.value[REG_RATIO] != RATIO_RESET || run.value[REG_WINDOW] != WINDOW_RESET
        || run.value[REG_CONTROL] != 0 || run.value[REG_STICKY] != 0) {
        snprintf(detail, sizeof detail, "reason=reset_values control=%d ratio=%d window=%d "
                 "sticky=%d", run.value[REG_CONTROL], run.value[REG_RATIO],
                 run.value[REG_WINDOW], run.value[REG_STICKY]);
        report("power_up", "failed", detail);
        run.steps++;
        run.failures++;
        run.phase = PHASE_DONE;
        return;
    }
    if (settings.hold)
        queue_write(REG_WINDOW, settings.hold);
    if (settings.override_band >= 0)
        queue_write(REG_BAND, BAND_OVERRIDE | (unsigned int)settings.override_band);
    queue_write(REG_RATIO, ratio_code(settings.ratio));
    queue_write(REG_CONTROL, (int)control_word(0));
    report("power_up", "ok", "");
    run.steps++;
    begin_step("lock");
}

static void wait_lock(void)
{
    char detail[96];
    if (run.status < 0 || run.sticky < 0)
        return;
    if (run.status & STATUS_LOCKED) {
        end_step(1, "");
        if (settings.change && !run.change_done) {
            run.change_done = 1;
            queue_write(REG_RATIO, ratio_code(settings.change));
            begin_step("ratio_change");
        } else {
            run.phase = PHASE_MONITOR;
        }
    } else if ((run.status & STATUS_FAILED) && !run.failed_seen) {
        // the sticky flags were read a cycle before the status, so read them again
        run.failed_seen = 1;
        run.sticky = -1;
    } else if (run.status & STATUS_FAILED) {
        snprintf(detail, sizeof detail, "reason=search_failed sticky=%d", run.sticky);
        end_step(0, detail);
        queue_write(REG_STICKY, STICKY_LOST_LOCK | STICKY_FAILED);
        run.phase = PHASE_DONE;
    } else if ((run.now - run.step_start) * 1e6 > settings.timeout_us) {
        snprintf(detail, sizeof detail, "reason=timeout status=%d sticky=%d", run.status,
                 run.sticky);
        end_step(0, detail);
        run.phase = PHASE_DONE;
    }
}

static void monitor(void)
{
    if (run.sticky < 0 || !(run.sticky & STICKY_LOST_LOCK))
        return;
    report("lost_lock", "seen", "");
    queue_write(REG_STICKY, STICKY_LOST_LOCK);
    if (!settings.auto_recover)
        queue_write(REG_CONTROL, (int)control_word(CONTROL_RESTART));
    begin_step("recover");
}

// ---------------------------------------------------------------------------
// One reference cycle
// ---------------------------------------------------------------------------

unsigned int tarvik_bringup_cycle(unsigned int rdata)
{
    int address = run.issued[0];
    for (int k = 0; k + 1 < READ_LATENCY; ++k)
        run.issued[k] = run.issued[k + 1];
    run.cycle++;

    // Read back
    if (run.quiet > 0) {
        run.quiet--;
    } else if (address >= 0 && address < REGISTERS) {
        int data = (int)(rdata & 0xffu);
        run.value[address] = data;
        if (address == REG_STATUS) {
            run.status = data;
            if ((data & (int)STATUS_BAND) != run.band) {
                run.band = data & (int)STATUS_BAND;
                report("band", "seen", "");
            }
        } else if (address == REG_STICKY) {
            run.sticky = data;
        }
    }

    // Sequence
    switch (run.phase) {
    case PHASE_START:     power_up();  break;
    case PHASE_WAIT_LOCK: wait_lock(); break;
    case PHASE_MONITOR:   monitor();   break;
    case PHASE_DONE:                   break;
    }

    // Bus: a queued write, else status and sticky in turn
    if (run.queued > 0) {
        unsigned int word = (1u << 12) | ((unsigned int)run.queue_data[0] << 4)
                            | (unsigned int)run.queue_addr[0];
        for (int k = 1; k < run.queued; ++k) {
            run.queue_addr[k - 1] = run.queue_addr[k];
            run.queue_data[k - 1] = run.queue_data[k];
        }
        run.queued--;
        run.quiet = WRITE_QUIET;
        run.issued[READ_LATENCY - 1] = -1;
        return word;
    }
    if (run.phase == PHASE_START && run.cycle <= REGISTERS)
        address = (int)run.cycle - 1;
    else
        address = (run.cycle & 1) ? REG_STATUS : REG_STICKY;
    run.issued[READ_LATENCY - 1] = address;
    return (unsigned int)address;
}

void tarvik_bringup_finish(void)
{
    char detail[96];
    int pending = run.phase == PHASE_WAIT_LOCK || run.phase == PHASE_START;
    if (pending) {
        snprintf(detail, sizeof detail, "took_us=%.4f status=%d sticky=%d",
                 (run.now - run.step_start) * 1e6, run.status, run.sticky);
        report(run.step, "pending", detail);
        run.failures++;
    }
    printf("tarvik_bringup_summary steps=%d failures=%d cycles=%ld end_us=%.4f\n",
           run.steps, run.failures, run.cycle, run.now * 1e6);
    fflush(stdout);
}
