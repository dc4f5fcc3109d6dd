/* ==============================================================================
 * calring.h                Bring-up interface of the calring synthesiser
 * ============================================================================== */

#ifndef CALRING_H
#define CALRING_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/* ------------------------------------------------------------------------------
 * Registers
 * ------------------------------------------------------------------------------ */

#define CALRING_CTRL              0x00u
#define CALRING_DIVN              0x04u
#define CALRING_STATUS            0x08u
#define CALRING_BAND              0x0Cu
#define CALRING_COUNT             0x10u
#define CALRING_ID                0x14u
#define CALRING_VCOUNT            0x18u

#define CALRING_CTRL_ENABLE       (1u << 0)
#define CALRING_CTRL_RESTART      (1u << 1)
#define CALRING_CTRL_POST_SHIFT   2
#define CALRING_CTRL_POST_MASK    (3u << CALRING_CTRL_POST_SHIFT)

#define CALRING_STATUS_LOCK       (1u << 0)
#define CALRING_STATUS_CAL_DONE   (1u << 1)
#define CALRING_STATUS_CAL_FAIL   (1u << 2)
#define CALRING_STATUS_LOR        (1u << 3)
#define CALRING_STATUS_BUSY       (1u << 4)

#define CALRING_ID_VALUE          0x43414C31u
#define CALRING_N_MIN             16u
#define CALRING_N_MAX             63u
#define CALRING_N_RESET           32u

/* One STATUS read takes at least two bus clocks, so 8192 reads span at least
 * 164 us at 100 MHz, past the 30 us lock time and the 41 us track time-out. */
#define CALRING_POLL_LIMIT        8192u

/* ------------------------------------------------------------------------------
 * Results
 * ------------------------------------------------------------------------------ */

typedef enum {
    CALRING_OK                =  0,
    CALRING_ERR_ARGUMENT      = -1,
    CALRING_ERR_ID            = -2,
    CALRING_ERR_BUS           = -3,
    CALRING_ERR_LOCK_TIMEOUT  = -4,
    CALRING_ERR_CAL_FAILED    = -5,
    CALRING_ERR_NO_REFERENCE  = -6
} calring_result;

typedef enum {
    CALRING_POST_1 = 0,
    CALRING_POST_2 = 1,
    CALRING_POST_4 = 2
} calring_post;

/* ------------------------------------------------------------------------------
 * Bus access
 * ------------------------------------------------------------------------------ */

/* Each access returns 0 when the slave answers without error, and nonzero when
 * it answers pslverr. */
typedef int (*calring_read32_fn)(void *context, uint32_t offset, uint32_t *value);
typedef int (*calring_write32_fn)(void *context, uint32_t offset, uint32_t value);

typedef struct {
    calring_read32_fn  read32;
    calring_write32_fn write32;
    void              *context;
    uint32_t           poll_limit;
    uint32_t           polls;
    uint32_t           status;
} calring_device;

/* ------------------------------------------------------------------------------
 * Functions
 * ------------------------------------------------------------------------------ */

int         calring_init(calring_device *device, calring_read32_fn read32,
                         calring_write32_fn write32, void *context);
int         calring_check_id(calring_device *device);
int         calring_power_up(calring_device *device, uint32_t n, uint32_t post);
int         calring_wait_lock(calring_device *device);
int         calring_set_ratio(calring_device *device, uint32_t n, uint32_t post);
int         calring_restart(calring_device *device);
int         calring_read_status(calring_device *device, uint32_t *status);
int         calring_read_band(calring_device *device, uint32_t *code);
int         calring_read_count(calring_device *device, uint32_t *count);
int         calring_read_verify_count(calring_device *device, uint32_t *count);
int         calring_check_reference(calring_device *device);
int         calring_clear_reference(calring_device *device);
int         calring_power_down(calring_device *device);
const char *calring_error_name(int result);

#ifdef __cplusplus
}
#endif

#endif
