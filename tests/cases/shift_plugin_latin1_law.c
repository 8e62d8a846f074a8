/* A broken plug-in whose law text writes the micro sign as the single ISO-8859-1 byte 0xB5. */

#include "scenario/shift_plugin.h"

double ebbage_shift(const struct ebbage_shift_request* request, const char** law)
{
    (void)request;
    *law = "dV = 1 mV per 1000 \xB5s of stress; a test law for the interface only, not a model of ageing";
    return 0.001;
}
