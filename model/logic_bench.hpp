#pragma once

#include <string>

namespace amphora {

int run_logic_bench(const std::string& case_folder);

}
