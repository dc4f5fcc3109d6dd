/* ==============================================================================
 * calring.c                Bring-up sequences of the calring synthesiser
 * ============================================================================== */

#include "calring.h"

#include <stddef.h>

/* ------------------------------------------------------------------------------
 * Bus helpers
 * ------------------------------------------------------------------------------ */

static int valid_device(const calring_device *device)
{
    return device != NULL && device->read32 != NULL && device->write32 != NULL
        && device->poll_limit != 0;
}

static int read_register(calring_device *device, uint32_t offset, uint32_t *value)
{
    if (device->read32(device->context, offset, value) != 0)
        return CALRING_ERR_BUS;
    return CALRING_OK;
}

static int write_register(calring_device *device, uint32_t offset, uint32_t value)
{
    if (device->write32(device->context, offset, value) != 0)
        return CALRING_ERR_BUS;
    return CALRING_OK;
}

static int valid_ratio(uint32_t n, uint32_t post)
{
    return n >= CALRING_N_MIN && n <= CALRING_N_MAX && post <= CALRING_POST_4;
}

/* ------------------------------------------------------------------------------
 * Set-up and identity
 * ------------------------------------------------------------------------------ */

int calring_init(calring_device *device, calring_read32_fn read32,
                 calring_write32_fn write32, void *context)
{
    if (device == NULL || read32 == NULL || write32 == NULL)
        return CALRING_ERR_ARGUMENT;

    device->read32     = read32;
    device->write32    = write32;
    device->context    = context;
    device->poll_limit = CALRING_POLL_LIMIT;
    device->polls      = 0;
    device->status     = 0;
    return CALRING_OK;
}

int calring_check_id(calring_device *device)
{
    uint32_t id = 0;
    int result;

    if (!valid_device(device))
        return CALRING_ERR_ARGUMENT;

    result = read_register(device, CALRING_ID, &id);
    if (result != CALRING_OK)
        return result;
    return id == CALRING_ID_VALUE ? CALRING_OK : CALRING_ERR_ID;
}

/* ------------------------------------------------------------------------------
 * Status
 * ------------------------------------------------------------------------------ */

int calring_read_status(calring_device *device, uint32_t *status)
{
    int result;

    if (!valid_device(device) || status == NULL)
        return CALRING_ERR_ARGUMENT;

    result = read_register(device, CALRING_STATUS, status);
    if (result == CALRING_OK)
        device->status = *status;
    return result;
}

int calring_read_band(calring_device *device, uint32_t *code)
{
    int result;

    if (!valid_device(device) || code == NULL)
        return CALRING_ERR_ARGUMENT;

    result = read_register(device, CALRING_BAND, code);
    if (result == CALRING_OK)
        *code &= 0x3Fu;
    return result;
}

int calring_read_count(calring_device *device, uint32_t *count)
{
    if (!valid_device(device) || count == NULL)
        return CALRING_ERR_ARGUMENT;
    return read_register(device, CALRING_COUNT, count);
}

/* COUNT is replaced by the first lock window 18 reference cycles after
 * cal_done, so the verify result is read from VCOUNT, which holds it until
 * the next calibration request. */
int calring_read_verify_count(calring_device *device, uint32_t *count)
{
    int result;

    if (!valid_device(device) || count == NULL)
        return CALRING_ERR_ARGUMENT;

    result = read_register(device, CALRING_VCOUNT, count);
    if (result == CALRING_OK)
        *count &= 0xFFu;
    return result;
}

/* Loss of reference is checked ahead of busy, because a missing reference
 * never acknowledges a request and busy would then stay set for good. */
int calring_wait_lock(calring_device *device)
{
    uint32_t status = 0;
    uint32_t poll;
    int result;

    if (!valid_device(device))
        return CALRING_ERR_ARGUMENT;

    for (poll = 1; poll <= device->poll_limit; poll++) {
        device->polls = poll;
        result = calring_read_status(device, &status);
        if (result != CALRING_OK)
            return result;

        if (status & CALRING_STATUS_LOR)
            return CALRING_ERR_NO_REFERENCE;
        if (status & CALRING_STATUS_BUSY)
            continue;
        if (status & CALRING_STATUS_CAL_FAIL)
            return CALRING_ERR_CAL_FAILED;
        if (status & CALRING_STATUS_LOCK)
            return CALRING_OK;
    }
    return CALRING_ERR_LOCK_TIMEOUT;
}

/* ------------------------------------------------------------------------------
 * Loss of reference
 * ------------------------------------------------------------------------------ */

int calring_check_reference(calring_device *device)
{
    uint32_t status = 0;
    int result;

    result = calring_read_status(device, &status);
    if (result != CALRING_OK)
        return result;
    return (status & CALRING_STATUS_LOR) ? CALRING_ERR_NO_REFERENCE : CALRING_OK;
}

int calring_clear_reference(calring_device *device)
{
    int result;

    if (!valid_device(device))
        return CALRING_ERR_ARGUMENT;

    result = write_register(device, CALRING_STATUS, CALRING_STATUS_LOR);
    if (result != CALRING_OK)
        return result;
    return calring_check_reference(device);
}

/* ------------------------------------------------------------------------------
 * Sequences
 * ------------------------------------------------------------------------------ */

int calring_power_up(calring_device *device, uint32_t n, uint32_t post)
{
    uint32_t control = CALRING_CTRL_ENABLE | (post << CALRING_CTRL_POST_SHIFT);
    int result;

    if (!valid_device(device) || !valid_ratio(n, post))
        return CALRING_ERR_ARGUMENT;

    result = calring_check_id(device);
    if (result != CALRING_OK)
        return result;

    result = write_register(device, CALRING_DIVN, n);
    if (result != CALRING_OK)
        return result;

    /* A flag left from an earlier loss would end the wait at once */
    result = write_register(device, CALRING_STATUS, CALRING_STATUS_LOR);
    if (result != CALRING_OK)
        return result;

    result = write_register(device, CALRING_CTRL, control);
    if (result != CALRING_OK)
        return result;

    return calring_wait_lock(device);
}

int calring_set_ratio(calring_device *device, uint32_t n, uint32_t post)
{
    uint32_t control = 0;
    uint32_t wanted;
    int result;

    if (!valid_device(device) || !valid_ratio(n, post))
        return CALRING_ERR_ARGUMENT;

    result = read_register(device, CALRING_CTRL, &control);
    if (result != CALRING_OK)
        return result;
    if (!(control & CALRING_CTRL_ENABLE))
        return CALRING_ERR_ARGUMENT;

    wanted = (control & ~(CALRING_CTRL_POST_MASK | CALRING_CTRL_RESTART))
           | (post << CALRING_CTRL_POST_SHIFT);
    if (wanted != (control & ~CALRING_CTRL_RESTART)) {
        result = write_register(device, CALRING_CTRL, wanted);
        if (result != CALRING_OK)
            return result;
    }

    result = write_register(device, CALRING_DIVN, n);
    if (result != CALRING_OK)
        return result;

    return calring_wait_lock(device);
}

int calring_restart(calring_device *device)
{
    uint32_t control = 0;
    int result;

    if (!valid_device(device))
        return CALRING_ERR_ARGUMENT;

    result = read_register(device, CALRING_CTRL, &control);
    if (result != CALRING_OK)
        return result;
    if (!(control & CALRING_CTRL_ENABLE))
        return CALRING_ERR_ARGUMENT;

    result = write_register(device, CALRING_CTRL, control | CALRING_CTRL_RESTART);
    if (result != CALRING_OK)
        return result;

    return calring_wait_lock(device);
}

int calring_power_down(calring_device *device)
{
    uint32_t control = 0;
    int result;

    if (!valid_device(device))
        return CALRING_ERR_ARGUMENT;

    result = read_register(device, CALRING_CTRL, &control);
    if (result != CALRING_OK)
        return result;
    return write_register(device, CALRING_CTRL,
                          control & ~(CALRING_CTRL_ENABLE | CALRING_CTRL_RESTART));
}

/* ------------------------------------------------------------------------------
 * Names
 * ------------------------------------------------------------------------------ */

const char *calring_error_name(int result)
{
    switch (result) {
    case CALRING_OK:               return "ok";
    case CALRING_ERR_ARGUMENT:     return "bad argument";
    case CALRING_ERR_ID:           return "wrong identifier";
    case CALRING_ERR_BUS:          return "refused by the bus";
    case CALRING_ERR_LOCK_TIMEOUT: return "lock timeout";
    case CALRING_ERR_CAL_FAILED:   return "calibration failed";
    case CALRING_ERR_NO_REFERENCE: return "no reference";
    default:                       return "unknown";
    }
}
