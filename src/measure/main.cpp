#include "measure.hpp"

#include <iostream>

int main(int argc, char** argv)
{
    std::vector<std::string> args(argv + 1, argv + argc);
    return measure::run(args, std::cout, std::cerr);
}
