/* vistap logic: register map, status codes and bring-up API */
#ifndef VISTAP_H
#define VISTAP_H

#include <stdbool.h>
#include <stdint.h>

/* register addresses */
#define VISTAP_ID             0x00u
#define VISTAP_CONTROL        0x04u
#define VISTAP_STATUS         0x08u
#define VISTAP_OVERRIDE       0x0Cu
#define VISTAP_OVERRIDE_CODES 0x10u
#define VISTAP_OVERRIDE_PI    0x14u
#define VISTAP_CODES          0x18u
#define VISTAP_PI_CODES       0x1Cu
#define VISTAP_K              0x20u
#define VISTAP_CDR_GAIN       0x24u
#define VISTAP_ADAPT          0x28u
#define VISTAP_TIMEOUT_CLOCK  0x2Cu
#define VISTAP_TIMEOUT_CAL    0x30u
#define VISTAP_TIMEOUT_LOCK   0x34u
#define VISTAP_TIMEOUT_ADAPT  0x38u
#define VISTAP_PRBS_BITS      0x3Cu
#define VISTAP_PRBS_ERRORS    0x40u
#define VISTAP_ADAPT_MOVES    0x44u
#define VISTAP_LAST_REGISTER  VISTAP_ADAPT_MOVES

#define VISTAP_ID_VALUE       0x56535450u  /* 'VSTP' */

/* field access */
#define VISTAP_FIELD(value, shift, width) (((value) >> (shift)) & ((1u << (width)) - 1u))
#define VISTAP_PUT(value, shift, width)   (((uint32_t)(value) & ((1u << (width)) - 1u)) << (shift))

/* CONTROL */
#define VISTAP_CONTROL_START          (1u << 0)
#define VISTAP_CONTROL_LANE_RESET     (1u << 1)
#define VISTAP_CONTROL_TRACK_ADAPT    (1u << 2)
#define VISTAP_CONTROL_CORRECTION     (1u << 3)
#define VISTAP_CONTROL_CLEAR_COUNTERS (1u << 4)
#define VISTAP_CONTROL_RW_MASK        0x0Eu

/* STATUS */
#define VISTAP_STATUS_STATE(s)        VISTAP_FIELD(s, 0, 4)
#define VISTAP_STATUS_ERROR(s)        VISTAP_FIELD(s, 4, 4)
#define VISTAP_STATUS_CK312_PRESENT   (1u << 8)
#define VISTAP_STATUS_CAL_DONE        (1u << 9)
#define VISTAP_STATUS_LOCKED          (1u << 10)
#define VISTAP_STATUS_SETTLED         (1u << 11)
#define VISTAP_STATUS_FROZEN          (1u << 12)
#define VISTAP_STATUS_SATURATED       (1u << 13)
#define VISTAP_STATUS_PRBS_LOCKED     (1u << 14)

/* OVERRIDE: use the override value of a code */
#define VISTAP_USE_TCODE      (1u << 0)
#define VISTAP_USE_DT         (1u << 1)
#define VISTAP_USE_IIR        (1u << 2)
#define VISTAP_USE_TAU        (1u << 3)
#define VISTAP_USE_PI         (1u << 4)
#define VISTAP_USE_ALL        0x1Fu

/* OVERRIDE_CODES and CODES share one layout */
#define VISTAP_CODES_TCODE(r) VISTAP_FIELD(r, 0, 5)
#define VISTAP_CODES_DT(r)    VISTAP_FIELD(r, 8, 5)
#define VISTAP_CODES_IIR(r)   VISTAP_FIELD(r, 16, 5)
#define VISTAP_CODES_TAU(r)   VISTAP_FIELD(r, 24, 3)

/* PI_CODES */
#define VISTAP_PI_DATA(r)     VISTAP_FIELD(r, 0, 6)
#define VISTAP_PI_EDGE(r)     VISTAP_FIELD(r, 8, 6)
#define VISTAP_DT_ADAPTED(r)  VISTAP_FIELD(r, 16, 5)

/* CDR_GAIN and ADAPT */
#define VISTAP_CDR_PROPORTIONAL(r)  VISTAP_FIELD(r, 0, 4)
#define VISTAP_CDR_INTEGRAL(r)      VISTAP_FIELD(r, 8, 4)
#define VISTAP_ADAPT_WINDOW_LOG2(r) VISTAP_FIELD(r, 0, 4)
#define VISTAP_ADAPT_MIN_TRANS(r)   VISTAP_FIELD(r, 8, 8)
#define VISTAP_ADAPT_DEAD_ZONE(r)   VISTAP_FIELD(r, 16, 8)
#define VISTAP_ADAPT_SETTLE(r)      VISTAP_FIELD(r, 24, 8)

/* reset values of the fields that the logic chooses */
#define VISTAP_CDR_GAIN_RESET 0x00000202u  /* integral 2, proportional 2 */
#define VISTAP_ADAPT_RESET    0x08402005u  /* settle 8, dead zone 64, 32 transitions, 2^5 cycles */

/* STATUS.state */
enum vistap_state {
    VISTAP_STATE_IDLE = 0,
    VISTAP_STATE_CLOCK_CHECK = 1,
    VISTAP_STATE_CALIBRATE = 2,
    VISTAP_STATE_LOCK = 3,
    VISTAP_STATE_ADAPT = 4,
    VISTAP_STATE_TRACK = 5,
    VISTAP_STATE_ERROR = 15
};

/* STATUS.error, and the API's own results above 15 */
enum vistap_result {
    VISTAP_OK = 0,
    VISTAP_ERROR_CK312_MISSING = 1,
    VISTAP_ERROR_CAL_FAILED = 2,
    VISTAP_ERROR_CAL_TIMEOUT = 3,
    VISTAP_ERROR_LOCK_TIMEOUT = 4,
    VISTAP_ERROR_ADAPT_TIMEOUT = 5,
    VISTAP_ERROR_WRONG_ID = 16,
    VISTAP_ERROR_NO_ANSWER = 17,
    VISTAP_ERROR_STOPPED = 18
};

/* CK312 and PCLK periods, for the driver's own poll limits */
#define VISTAP_PCLK_NS   10u
#define VISTAP_CK312_PS  3200u
#define VISTAP_POLL_NS   100u

struct vistap_codes {
    unsigned tcode;
    unsigned dt;          /* applied: adapted code plus the data-tap correction */
    unsigned dt_adapted;
    unsigned iir;
    unsigned tau;
    unsigned pi_data;
    unsigned pi_edge;
};

struct vistap_status {
    unsigned state;
    unsigned error;
    bool ck312_present;
    bool cal_done;
    bool locked;
    bool settled;
    bool frozen;
    bool saturated;
    bool prbs_locked;
};

/* platform calls, provided by the host or the bench */
uint32_t vistap_reg_read(uint32_t addr);
void vistap_reg_write(uint32_t addr, uint32_t value);
void vistap_wait_ns(uint32_t ns);

/* API */
int vistap_check_id(void);
void vistap_decode_status(uint32_t value, struct vistap_status *status);
uint32_t vistap_status(struct vistap_status *status);
void vistap_read_codes(struct vistap_codes *codes);
void vistap_control(uint32_t set, uint32_t clear);
void vistap_start(void);
void vistap_lane_reset(bool hold);
void vistap_clear_counters(void);
void vistap_read_prbs(uint32_t *bits, uint32_t *errors);
uint32_t vistap_adapt_moves(void);
void vistap_set_k(unsigned k);
void vistap_set_overrides(uint32_t enable, const struct vistap_codes *codes);
int vistap_wait_until_left(unsigned state, uint32_t limit_ns, uint32_t *status);
uint32_t vistap_sequence_limit_ns(void);
int vistap_bringup(void);
const char *vistap_state_name(unsigned state);
const char *vistap_result_name(int result);

#endif
