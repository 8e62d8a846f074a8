/* A broken plug-in that returns NaN, or minus infinity when the parameter mode is "minus_infinity". */

#include "scenario/shift_plugin.h"

#include <math.h>
#include <string.h>

double ebbage_shift(const struct ebbage_shift_request* request, const char** law)
{
    size_t i;
    *law = "dV is not a number; a test law for the interface only, not a model of ageing";
    for (i = 0; i < request->parameter_count; ++i) {
        if (strcmp(request->parameters[i].name, "mode") == 0 &&
            strcmp(request->parameters[i].value, "minus_infinity") == 0) {
            *law = "dV = -inf; a test law for the interface only, not a model of ageing";
            return -INFINITY;
        }
    }
    return NAN;
}
