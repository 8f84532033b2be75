proc wurrel::ac {} {
    corner

    # CHANNEL
    spice [deck channel_ac channel_ac]
    figures [python -m model.channel figures [run_folder]]

    # FRONT END
    spice [deck ac_frontend ac_frontend]
    figures [python -m model.frontend figures [run_folder]]
    puts "cpu_minutes = [cpu_minutes]"
}
