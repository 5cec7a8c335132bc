* extracted dac_array
