/* vistap bring-up through the registers */
#include "vistap.h"

#include <stddef.h>

int vistap_check_id(void)
{
    return vistap_reg_read(VISTAP_ID) == VISTAP_ID_VALUE ? VISTAP_OK : VISTAP_ERROR_WRONG_ID;
}

void vistap_decode_status(uint32_t value, struct vistap_status *status)
{
    status->state = VISTAP_STATUS_STATE(value);
    status->error = VISTAP_STATUS_ERROR(value);
    status->ck312_present = (value & VISTAP_STATUS_CK312_PRESENT) != 0;
    status->cal_done = (value & VISTAP_STATUS_CAL_DONE) != 0;
    status->locked = (value & VISTAP_STATUS_LOCKED) != 0;
    status->settled = (value & VISTAP_STATUS_SETTLED) != 0;
    status->frozen = (value & VISTAP_STATUS_FROZEN) != 0;
    status->saturated = (value & VISTAP_STATUS_SATURATED) != 0;
    status->prbs_locked = (value & VISTAP_STATUS_PRBS_LOCKED) != 0;
}

uint32_t vistap_status(struct vistap_status *status)
{
    uint32_t value = vistap_reg_read(VISTAP_STATUS);

    if (status != NULL)
        vistap_decode_status(value, status);
    return value;
}

void vistap_read_codes(struct vistap_codes *codes)
{
    uint32_t main_codes = vistap_reg_read(VISTAP_CODES);
    uint32_t pi_codes = vistap_reg_read(VISTAP_PI_CODES);

    codes->tcode = VISTAP_CODES_TCODE(main_codes);
    codes->dt = VISTAP_CODES_DT(main_codes);
    codes->iir = VISTAP_CODES_IIR(main_codes);
    codes->tau = VISTAP_CODES_TAU(main_codes);
    codes->pi_data = VISTAP_PI_DATA(pi_codes);
    codes->pi_edge = VISTAP_PI_EDGE(pi_codes);
    codes->dt_adapted = VISTAP_DT_ADAPTED(pi_codes);
}

/* CONTROL holds pulse bits beside its RW bits, so every write keeps the RW ones */
void vistap_control(uint32_t set, uint32_t clear)
{
    uint32_t value = vistap_reg_read(VISTAP_CONTROL) & VISTAP_CONTROL_RW_MASK;

    vistap_reg_write(VISTAP_CONTROL, (value & ~clear) | set);
}

void vistap_start(void)
{
    vistap_control(VISTAP_CONTROL_START, 0);
}

void vistap_lane_reset(bool hold)
{
    if (hold)
        vistap_control(VISTAP_CONTROL_LANE_RESET, 0);
    else
        vistap_control(0, VISTAP_CONTROL_LANE_RESET);
}

void vistap_clear_counters(void)
{
    vistap_control(VISTAP_CONTROL_CLEAR_COUNTERS, 0);
}

/* Both counters come from one CK312 snapshot, but the two reads may straddle a new one */
void vistap_read_prbs(uint32_t *bits, uint32_t *errors)
{
    *bits = vistap_reg_read(VISTAP_PRBS_BITS);
    *errors = vistap_reg_read(VISTAP_PRBS_ERRORS);
}

uint32_t vistap_adapt_moves(void)
{
    return vistap_reg_read(VISTAP_ADAPT_MOVES);
}

void vistap_set_k(unsigned k)
{
    vistap_reg_write(VISTAP_K, VISTAP_PUT(k, 0, 6));
}

void vistap_set_overrides(uint32_t enable, const struct vistap_codes *codes)
{
    vistap_reg_write(VISTAP_OVERRIDE_CODES,
                     VISTAP_PUT(codes->tcode, 0, 5) | VISTAP_PUT(codes->dt, 8, 5) |
                     VISTAP_PUT(codes->iir, 16, 5) | VISTAP_PUT(codes->tau, 24, 3));
    vistap_reg_write(VISTAP_OVERRIDE_PI, VISTAP_PUT(codes->pi_data, 0, 6));
    vistap_reg_write(VISTAP_OVERRIDE, enable & VISTAP_USE_ALL);
}

/* Polls STATUS every VISTAP_POLL_NS until the state differs from the given one */
int vistap_wait_until_left(unsigned state, uint32_t limit_ns, uint32_t *status)
{
    uint32_t polls = limit_ns / VISTAP_POLL_NS + 1u;
    uint32_t value = 0;

    for (uint32_t poll = 0; poll < polls; poll++) {
        value = vistap_reg_read(VISTAP_STATUS);
        if (VISTAP_STATUS_STATE(value) != state) {
            if (status != NULL)
                *status = value;
            return VISTAP_OK;
        }
        vistap_wait_ns(VISTAP_POLL_NS);
    }
    if (status != NULL)
        *status = value;
    return VISTAP_ERROR_NO_ANSWER;
}

/* Every step's own time-out, in ns, plus 10% and 1 us for the handshakes and polls */
uint32_t vistap_sequence_limit_ns(void)
{
    uint64_t clock_ns = (uint64_t)vistap_reg_read(VISTAP_TIMEOUT_CLOCK) * VISTAP_PCLK_NS;
    uint64_t lane_cycles = (uint64_t)vistap_reg_read(VISTAP_TIMEOUT_CAL) +
                           vistap_reg_read(VISTAP_TIMEOUT_LOCK) +
                           vistap_reg_read(VISTAP_TIMEOUT_ADAPT);
    uint64_t limit = clock_ns + lane_cycles * VISTAP_CK312_PS / 1000u;

    limit += limit / 10u + 1000u;
    return limit > UINT32_MAX ? UINT32_MAX : (uint32_t)limit;
}

/*
 * Starts the sequence and follows it until track or an error. The logic times out every step
 * itself; the driver's own limit only guards against a logic that stops answering.
 */
int vistap_bringup(void)
{
    uint32_t limit_ns;
    uint32_t value = 0;
    uint32_t waited_ns = 0;
    int result = vistap_check_id();

    if (result != VISTAP_OK)
        return result;

    limit_ns = vistap_sequence_limit_ns();
    vistap_start();
    for (;;) {
        value = vistap_reg_read(VISTAP_STATUS);
        switch (VISTAP_STATUS_STATE(value)) {
        case VISTAP_STATE_TRACK:
            return VISTAP_OK;
        case VISTAP_STATE_ERROR:
            return (int)VISTAP_STATUS_ERROR(value);
        case VISTAP_STATE_IDLE:
            if (waited_ns > 0)
                return VISTAP_ERROR_STOPPED;
            break;
        default:
            break;
        }
        if (waited_ns >= limit_ns)
            return VISTAP_ERROR_NO_ANSWER;
        vistap_wait_ns(VISTAP_POLL_NS);
        waited_ns += VISTAP_POLL_NS;
    }
}

const char *vistap_state_name(unsigned state)
{
    switch (state) {
    case VISTAP_STATE_IDLE: return "idle";
    case VISTAP_STATE_CLOCK_CHECK: return "clock check";
    case VISTAP_STATE_CALIBRATE: return "calibrate";
    case VISTAP_STATE_LOCK: return "lock";
    case VISTAP_STATE_ADAPT: return "adapt";
    case VISTAP_STATE_TRACK: return "track";
    case VISTAP_STATE_ERROR: return "error";
    default: return "unknown";
    }
}

const char *vistap_result_name(int result)
{
    switch (result) {
    case VISTAP_OK: return "ok";
    case VISTAP_ERROR_CK312_MISSING: return "CK312 missing";
    case VISTAP_ERROR_CAL_FAILED: return "calibration failed";
    case VISTAP_ERROR_CAL_TIMEOUT: return "calibration time-out";
    case VISTAP_ERROR_LOCK_TIMEOUT: return "lock time-out";
    case VISTAP_ERROR_ADAPT_TIMEOUT: return "adapt time-out";
    case VISTAP_ERROR_WRONG_ID: return "wrong ID";
    case VISTAP_ERROR_NO_ANSWER: return "no answer within the sequence's time-outs";
    case VISTAP_ERROR_STOPPED: return "sequence stopped";
    default: return "unknown";
    }
}
